// Whole paths against transistor level
#include "verify/paths.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <mutex>
#include <set>

#include "timing/models.hpp"
#include "util/error.hpp"
#include "util/units.hpp"
#include "verify/histogram.hpp"
#include "verify/nets.hpp"

namespace dewl::verify {

std::vector<PathCase> readPathCases(const std::string& file) {
    std::vector<PathCase> paths;
    std::set<std::string> names;
    bool open = false;
    for (const CsvRow& row :
         readCsv(file, {"path", "stage", "cell", "pin", "layer", "length_um", "input_slew_ps"})) {
        std::string where = file + ":" + std::to_string(row.line);
        const std::string& name = row.fields[0];
        if (name.empty()) throw Error(where + ": empty path name");

        // Start a path, or continue the open one
        if (paths.empty() || paths.back().name != name) {
            if (open) throw Error(where + ": path '" + paths.back().name + "' has no last load row");
            if (!names.insert(name).second) throw Error(where + ": rows of path '" + name + "' are not together");
            paths.push_back({name, 0.0, {}, {}});
            open = true;
        } else if (!open) {
            throw Error(where + ": path '" + name + "' continues past its last load row");
        }
        PathCase& path = paths.back();
        size_t expected = path.stages.size() + 1;
        if (row.fields[1] != std::to_string(expected))
            throw Error(where + ": stage '" + row.fields[1] + "', expected " + std::to_string(expected));

        // The first stage carries the input slew, and only it
        if (expected == 1) path.inputSlew = positive(row.fields[6], where + ": input_slew_ps") * 1e-12;
        else if (!row.fields[6].empty()) throw Error(where + ": only the first stage takes an input slew");

        const std::string& cell = row.fields[2];
        const std::string& pin = row.fields[3];
        if (row.fields[4].empty() && row.fields[5].empty()) {
            if (expected == 1) throw Error(where + ": path '" + name + "' has no stage before its load");
            if (!hasReferenceLoad(cell, pin)) throw Error(where + ": no reference load for " + cell + " pin " + pin);
            path.last = {cell, pin, 1};
            open = false;
            continue;
        }
        referenceArc(cell, pin);
        referenceWire(row.fields[4], "nom");
        path.stages.push_back({cell, pin, row.fields[4], positive(row.fields[5], where + ": length_um")});
    }
    if (open) throw Error(file + ": path '" + paths.back().name + "' has no last load row");
    return paths;
}

std::vector<timing::NetSpec> pathSpecs(const PathCase& path, bool inputRising) {
    std::vector<timing::NetSpec> specs;
    for (size_t k = 0; k < path.stages.size(); ++k) {
        const ReferenceStage& stage = path.stages[k];
        timing::NetSpec spec;
        spec.name = path.name + " stage " + std::to_string(k + 1);
        spec.driver = stage.cell;
        spec.relatedPin = stage.pin;
        spec.layer = stage.layer;
        spec.lengthUm = stage.lengthUm;
        if (k + 1 < path.stages.size()) spec.loads = {{path.stages[k + 1].cell, path.stages[k + 1].pin, 1}};
        else spec.loads = {{path.last.cell, path.last.pin, 1}};
        spec.inputSlew = path.inputSlew;
        spec.inputRising = inputRising;
        spec.loadOutput = kOutputLoad;
        specs.push_back(spec);
    }
    return specs;
}

ReferenceCase pathReference(const PathCase& path) {
    ReferenceCase reference;
    reference.name = path.name;
    reference.stages = path.stages;
    reference.loads = {path.last};
    reference.inputSlew = path.inputSlew;
    return reference;
}

double pathErrorPct(double predicted, double reference) {
    if (!std::isfinite(predicted) || !std::isfinite(reference)) throw Error("path error: a delay is not finite");
    if (!(std::fabs(reference) > 0.0)) throw Error("path error: reference delay is zero");
    return 100.0 * std::fabs(predicted - reference) / std::fabs(reference);
}

namespace {

// Worst error ratio of one stage figure over every stage of the rows, after checking that each row holds as many
// predicted as simulated values of it
double worstStage(const std::vector<PathComparison>& rows, std::string* where, const std::string& quantity,
                  const std::function<const std::vector<double>&(const PathComparison&, bool)>& values,
                  const std::function<double(const std::vector<double>&, size_t)>& stageValue) {
    Worst worst;
    for (const PathComparison& row : rows) {
        const std::vector<double>& predicted = values(row, true);
        const std::vector<double>& reference = values(row, false);
        if (predicted.size() != reference.size() || reference.empty())
            throw Error("paths: " + row.path + " has " + std::to_string(predicted.size()) + " predicted and " +
                        std::to_string(reference.size()) + " simulated stage " + quantity);
        for (size_t k = 0; k < reference.size(); ++k)
            worst.consider(errorRatio(stageValue(predicted, k), stageValue(reference, k)),
                           row.path + " " + edgeName(row.inputRising) + " stage " + std::to_string(k + 1));
    }
    if (where) *where = worst.what();
    return worst.value();
}

}  // namespace

double worstStageSlewRatio(const std::vector<PathComparison>& rows, std::string* where) {
    return worstStage(
        rows, where, "slews",
        [](const PathComparison& row, bool predicted) -> const std::vector<double>& {
            return predicted ? row.predictedSlew : row.referenceSlew;
        },
        [](const std::vector<double>& slews, size_t k) { return slews.at(k); });
}

double stageDelay(const std::vector<double>& arrival, size_t k) {
    if (k >= arrival.size()) throw Error("paths: no arrival at stage " + std::to_string(k + 1));
    return k == 0 ? arrival[0] : arrival[k] - arrival[k - 1];
}

double worstStageDelayRatio(const std::vector<PathComparison>& rows, std::string* where) {
    return worstStage(
        rows, where, "arrivals",
        [](const PathComparison& row, bool predicted) -> const std::vector<double>& {
            return predicted ? row.predictedArrival : row.referenceArrival;
        },
        stageDelay);
}

void printPathsReport(const std::string& corner, const std::vector<PathComparison>& rows, std::ostream& out) {
    if (rows.empty()) throw Error("paths: nothing was compared");
    out << "Paths at corner " << corner << ", dewl against transistor-level ngspice of the whole chain\n";
    char line[256];
    std::snprintf(line, sizeof line, "%-34s %-4s %5s %12s %12s %10s %10s\n", "path", "in", "stage",
                  "ngspice (ps)", "dewl (ps)", "slew ng", "slew dewl");
    out << line;
    Worst worst;
    std::vector<std::string> misses;
    for (const PathComparison& row : rows) {
        for (size_t k = 0; k < row.referenceArrival.size(); ++k) {
            std::snprintf(line, sizeof line, "%-34s %-4s %5zu %12.1f %12.1f %10.1f %10.1f\n", row.path.c_str(),
                          edgeName(row.inputRising).c_str(), k + 1, row.referenceArrival[k] * 1e12,
                          row.predictedArrival[k] * 1e12, row.referenceSlew[k] * 1e12, row.predictedSlew[k] * 1e12);
            out << line;
        }
        worst.consider(row.errorPct(), row.path + " " + edgeName(row.inputRising));
        if (row.errorPct() > 10.0) {
            std::snprintf(line, sizeof line, "%.2f %%", row.errorPct());
            misses.push_back("path " + row.path + ", input " + edgeName(row.inputRising) + ", corner " + corner +
                             ": whole-path delay off by " + line);
        }
    }
    out << "\nMisses past 10 %: " << misses.size() << "\n";
    for (const std::string& miss : misses) out << "  miss: " << miss << "\n";
    out << "Worst path: " << worst.what() << ".\n\n";

    // Print each stage figure's histogram, signed, as shares of the bound, and its misses by name
    auto stageSection = [&](const std::string& quantity, const std::string& title,
                            const std::function<std::pair<double, double>(const PathComparison&, size_t)>& stage) {
        Histogram histogram(-1.5, 1.5, 12);
        std::vector<std::string> misses;
        for (const PathComparison& row : rows) {
            for (size_t k = 0; k < row.referenceArrival.size(); ++k) {
                auto [predicted, reference] = stage(row, k);
                double ratio = errorRatio(predicted, reference);
                histogram.add(predicted < reference ? -ratio : ratio);
                if (ratio <= 1.0) continue;
                std::string arc = k < row.stageArcs.size() ? row.stageArcs[k] : "stage " + std::to_string(k + 1);
                std::snprintf(line, sizeof line, "%.1f ps against %.1f ps (%+.2f %%, %.2f of the bound)",
                              predicted * 1e12, reference * 1e12, 100.0 * (predicted / reference - 1.0), ratio);
                misses.push_back("path " + row.path + ", input " + edgeName(row.inputRising) + ", stage " +
                                 std::to_string(k + 1) + " (" + arc + "), corner " + corner + ": " + quantity + " " +
                                 line);
            }
        }
        out << histogram.render(title);
        out << "Stage " << quantity << " misses past the bound: " << misses.size() << "\n";
        for (const std::string& miss : misses) out << "  miss: " << miss << "\n";
    };

    // Stage delays, each from its cell's input to its load pin, then stage slews at each load pin
    for (const PathComparison& row : rows)
        if (row.referenceSlew.size() != row.referenceArrival.size())
            throw Error("paths: " + row.path + " has " + std::to_string(row.referenceArrival.size()) +
                        " simulated stage arrivals and " + std::to_string(row.referenceSlew.size()) + " slews");
    std::string worstDelayStage;
    double worstStageDelay = worstStageDelayRatio(rows, &worstDelayStage);
    std::string worstSlewStage;
    double worstSlew = worstStageSlewRatio(rows, &worstSlewStage);
    stageSection("delay", "Stage delay error, cell input to load pin, as a share of max(5 %, 2 ps), signed",
                 [](const PathComparison& row, size_t k) {
                     return std::pair{stageDelay(row.predictedArrival, k), stageDelay(row.referenceArrival, k)};
                 });
    out << "Worst stage delay: " << worstDelayStage << ".\n\n";
    stageSection("slew", "Stage slew error at each load pin, as a share of max(5 %, 2 ps), signed",
                 [](const PathComparison& row, size_t k) {
                     return std::pair{row.predictedSlew.at(k), row.referenceSlew.at(k)};
                 });
    out << "Worst stage slew: " << worstSlewStage << ".\n\n";

    // Figures of each path and the worst
    for (const PathComparison& row : rows) {
        std::snprintf(line, sizeof line, "%s_%s_delay_error_pct = %.3f\n", row.path.c_str(),
                      edgeName(row.inputRising).c_str(), row.errorPct());
        out << line;
    }
    std::snprintf(line, sizeof line, "delay_error_pct = %.3f\n", worst.value());
    out << line;
    std::snprintf(line, sizeof line, "stage_delay_error_ratio = %.4f\n", worstStageDelay);
    out << line;
    std::snprintf(line, sizeof line, "slew_error_ratio = %.4f\n", worstSlew);
    out << line;

    // Each driver's worst stage delay and slew, for the library's table by cell
    std::map<std::string, Worst> byDriver, slewByDriver;
    for (const PathComparison& row : rows)
        for (size_t k = 0; k < row.stageArcs.size() && k < row.referenceArrival.size(); ++k) {
            std::string cell = shortCellName(row.stageArcs[k].substr(0, row.stageArcs[k].find(' ')));
            std::string stage = row.path + " stage " + std::to_string(k + 1);
            byDriver[cell].consider(
                errorRatio(stageDelay(row.predictedArrival, k), stageDelay(row.referenceArrival, k)), stage);
            slewByDriver[cell].consider(errorRatio(row.predictedSlew.at(k), row.referenceSlew.at(k)), stage);
        }
    for (const auto& [driver, worst] : byDriver) {
        std::snprintf(line, sizeof line, "%s_stage_delay_error_ratio = %.4f\n", driver.c_str(), worst.value());
        out << line;
    }
    for (const auto& [driver, worst] : slewByDriver) {
        std::snprintf(line, sizeof line, "%s_stage_slew_error_ratio = %.4f\n", driver.c_str(), worst.value());
        out << line;
    }
}

void runPathsBench(const PathsOptions& options, std::ostream& out) {
    BenchInputs inputs = benchInputs();
    std::vector<PathCase> paths = readPathCases(options.cases);
    std::string modelsDir = options.models.empty() ? "build/lib/" + inputs.corner : options.models;
    timing::Models models = timing::Models::load(modelsDir, inputs.corner);
    std::cerr << "paths: " << paths.size() << " paths at corner " << inputs.corner << ", models from " << modelsDir
              << "\n";

    // Leave out each path through a cell the library lacks, by name
    std::vector<PathCase> kept;
    for (const PathCase& path : paths) {
        std::string absent = absentCell(path.stages, {path.last.cell},
                                        [&](const std::string& cell) { return models.hasCell(cell); });
        if (absent.empty()) kept.push_back(path);
        else out << "left out: path " << path.name << ": " << absent << " is not in the library\n";
    }
    if (kept.empty()) throw Error("paths: no path of " + options.cases + " can run on " + modelsDir);
    paths = kept;

    // Predict every path and edge
    std::vector<timing::PathResult> predictions;
    std::vector<std::string> failures;
    for (const PathCase& path : paths) {
        for (bool inputRising : {true, false}) {
            try {
                predictions.push_back(timing::timePath(models, pathSpecs(path, inputRising)));
            } catch (const Error& error) {
                failures.push_back(path.name + " " + edgeName(inputRising) + ": " + error.what());
                predictions.emplace_back();
            }
        }
    }

    // Simulate each whole chain
    std::vector<ReferenceResult> references(paths.size());
    std::mutex lock;
    size_t finished = 0;
    std::vector<std::function<void()>> jobs;
    for (size_t i = 0; i < paths.size(); ++i) {
        jobs.push_back([&, i]() {
            references[i] =
                runReference(pathReference(paths[i]), inputs, "ref_path", inputs.folder + "/paths/" + paths[i].name);
            std::lock_guard<std::mutex> guard(lock);
            std::cerr << "paths: [" << ++finished << "/" << paths.size() << "] " << paths[i].name << " simulated\n";
        });
    }
    spice::runAll(jobs, options.jobs);

    if (!failures.empty()) {
        for (const std::string& failure : failures) out << "failed: " << failure << "\n";
        throw Error("paths: dewl could not time " + std::to_string(failures.size()) + " path edges");
    }

    // Pair predictions with references, stage by stage
    std::vector<PathComparison> rows;
    for (size_t i = 0; i < paths.size(); ++i) {
        for (bool inputRising : {true, false}) {
            const timing::PathResult& predicted = predictions[2 * i + (inputRising ? 0 : 1)];
            const ReferenceEdge& reference = inputRising ? references[i].rise : references[i].fall;
            if (predicted.results.size() != reference.arrival.size())
                throw Error("paths: " + paths[i].name + " has " + std::to_string(predicted.results.size()) +
                            " timed stages and " + std::to_string(reference.arrival.size()) + " simulated");
            PathComparison row;
            row.path = paths[i].name;
            row.inputRising = inputRising;
            double arrival = 0.0;
            for (size_t k = 0; k < predicted.results.size(); ++k) {
                const timing::NetResult& stage = predicted.results[k];
                const timing::NetSpec& spec = predicted.stages[k];
                row.stageArcs.push_back(spec.driver + " " + spec.relatedPin + " " +
                                        (spec.inputRising ? "rise" : "fall") + " to output " +
                                        (stage.edge.outputRising ? "rise" : "fall"));
                arrival += stage.edge.delay;
                row.predictedArrival.push_back(arrival);
                row.predictedSlew.push_back(stage.edge.slew);
            }
            row.referenceArrival = reference.arrival;
            row.referenceSlew = reference.slew;
            rows.push_back(row);
        }
    }
    printPathsReport(inputs.corner, rows, out);
}

}  // namespace dewl::verify
