// Poles against ngspice .pz
#include "verify/poles.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <sstream>

#include "ladder/ladder.hpp"
#include "line/line.hpp"
#include "spice/ngspice.hpp"
#include "util/error.hpp"
#include "verify/histogram.hpp"

namespace dewl::verify {

namespace {

constexpr int stages = 30;

int expectedPoles(double rt) {
    return rt > 0.0 ? stages + 1 : stages;
}

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    return value ? value : "";
}

bool same(double a, double b) {
    return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b));
}

double parseValue(const std::string& text, int lineNumber) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw Error("poles: log line " + std::to_string(lineNumber) + ": '" + text + "' is not a number");
    return value;
}

}  // namespace

const std::vector<double>& pzScales() {
    static const std::vector<double> scales{0.5, 1.0, 0.3};
    return scales;
}

std::string polesDeck(const std::vector<PzRun>& runs, const std::string& header, const std::string& netlist) {
    std::string includes;
    if (!header.empty()) includes += ".include \"" + header + "\"";
    if (!header.empty() && !netlist.empty()) includes += "\n";
    if (!netlist.empty()) includes += ".include \"" + netlist + "\"";

    // Take the input at the near end where R_T is zero, because a zero resistor is not allowed
    std::string control;
    for (size_t i = 0; i < runs.size(); ++i) {
        const PzRun& run = runs[i];
        if (i == 0 || run.scale != runs[i - 1].scale)
            control += "alterparam scale = " + spice::number(run.scale) + "\nreset\n";
        if (run.rt > 0.0) control += "alter rdrv = " + spice::number(run.rt * run.scale) + "\n";
        control += "alter cload = " + spice::number(run.ct * run.scale) + "\n";
        control += run.rt > 0.0 ? "pz src 0 n30 0 vol pol\n" : "pz near 0 n30 0 vol pol\n";
        control += "echo POINT " + spice::number(run.rt) + " " + spice::number(run.ct) + " " +
                   spice::number(run.scale) + "\n";
        control += "print all\n";
    }
    return spice::fillTemplate(spice::loadTemplate("pi30_pz"), {{"includes", includes}, {"points", control}},
                               "pi30_pz");
}

std::vector<PzRun> parsePzLog(const std::string& log, const std::vector<PzRun>& asked) {
    return parsePzLog(log, asked, [](const PzRun& run) { return expectedPoles(run.rt); });
}

std::vector<PzRun> parsePzLog(const std::string& log, const std::vector<PzRun>& asked, const PoleCount& count) {
    static const std::regex poleLine(R"(^\s*pole\((\d+)\)\s*=\s*([^,\s]+),(\S+)\s*$)");

    // Cut out ngspice's give-up warnings, which arrive on stderr and can split a pole line in two
    static const std::regex gaveUpWarning(R"(Warning: Pole-zero iteration limit reached; giving up after \d+ trials\r?\n)");
    int gaveUp = 0;
    for (std::sregex_iterator match(log.begin(), log.end(), gaveUpWarning), end; match != end; ++match) ++gaveUp;
    std::string text = std::regex_replace(log, gaveUpWarning, "");

    std::vector<PzRun> found;
    std::istringstream lines(text);
    std::string line;
    int lineNumber = 0;

    // Check each block once it is complete
    auto close = [&]() {
        if (found.empty()) return;
        PzRun& last = found.back();
        size_t index = found.size() - 1;
        if (index >= asked.size()) throw Error("poles: the log holds more runs than the deck asked for");
        if (!same(last.rt, asked[index].rt) || !same(last.ct, asked[index].ct) ||
            !same(last.scale, asked[index].scale))
            throw Error("poles: run " + std::to_string(index + 1) + " of the log is rt " + spice::number(last.rt) +
                        " ct " + spice::number(last.ct) + " scale " + spice::number(last.scale) +
                        ", not the one asked for");
        if (!last.rejected.empty()) return;
        int expected = count(last);
        if (static_cast<int>(last.poles.size()) != expected)
            last.rejected = std::to_string(last.poles.size()) + " poles, not " + std::to_string(expected);
    };

    while (std::getline(lines, line)) {
        ++lineNumber;
        std::istringstream words(line);
        std::string first;
        words >> first;

        // Start a run
        if (first == "POINT") {
            close();
            std::string rt;
            std::string ct;
            std::string scale;
            std::string extra;
            if (!(words >> rt >> ct >> scale) || (words >> extra))
                throw Error("poles: log line " + std::to_string(lineNumber) +
                            " is not 'POINT rt ct scale': " + line);
            PzRun run;
            run.rt = parseValue(rt, lineNumber);
            run.ct = parseValue(ct, lineNumber);
            run.scale = parseValue(scale, lineNumber);
            found.push_back(run);
            continue;
        }

        // Collect its poles
        if (first.rfind("pole", 0) != 0) continue;
        std::smatch match;
        if (!std::regex_match(line, match, poleLine))
            throw Error("poles: log line " + std::to_string(lineNumber) + " can't be read: " + line);
        if (found.empty())
            throw Error("poles: log line " + std::to_string(lineNumber) + " has a pole before any point");
        double real = parseValue(match[2], lineNumber);
        double imaginary = parseValue(match[3], lineNumber);
        PzRun& run = found.back();
        if (!(real < 0.0) || imaginary != 0.0) {
            if (run.rejected.empty()) run.rejected = "pole " + std::string(match[2]) + "," + std::string(match[3]);
        }
        run.poles.push_back(real);
    }
    close();
    if (found.size() != asked.size())
        throw Error("poles: the log holds " + std::to_string(found.size()) + " of the " +
                    std::to_string(asked.size()) + " runs asked for");

    // Every run that ngspice gave up on must have been caught by its pole set
    long rejected = std::count_if(found.begin(), found.end(), [](const PzRun& run) { return !run.rejected.empty(); });
    if (gaveUp > rejected)
        throw Error("poles: ngspice gave up on " + std::to_string(gaveUp) + " .pz runs but only " +
                    std::to_string(rejected) + " pole sets are short or complex");
    return found;
}

std::vector<PzPoint> pickPoles(const std::vector<PzRun>& runs) {
    std::vector<PzPoint> points;
    std::vector<double> low;
    std::vector<double> high;
    for (const PzRun& run : runs) {
        size_t index = 0;
        while (index < points.size() && !(same(points[index].rt, run.rt) && same(points[index].ct, run.ct))) ++index;
        if (index == points.size()) {
            points.push_back({run.rt, run.ct, 0.0, 0.0, 0});
            low.push_back(0.0);
            high.push_back(0.0);
        }
        if (!run.rejected.empty()) continue;

        // Take the first usable run and track the spread of the rest
        double sigma = smallestSigma(run.poles) * run.scale * run.scale;
        PzPoint& point = points[index];
        if (point.usable == 0) {
            point.sigma = sigma;
            low[index] = sigma;
            high[index] = sigma;
        }
        low[index] = std::min(low[index], sigma);
        high[index] = std::max(high[index], sigma);
        ++point.usable;
        point.spread = (high[index] - low[index]) / low[index];
    }

    for (const PzPoint& point : points) {
        if (point.usable == 0)
            throw Error("poles: no usable .pz run at rt " + spice::number(point.rt) + " ct " +
                        spice::number(point.ct));
        if (point.spread > 1e-6)
            throw Error("poles: .pz runs at rt " + spice::number(point.rt) + " ct " + spice::number(point.ct) +
                        " disagree on sigma1 by a relative " + spice::number(point.spread));
    }
    return points;
}

double smallestSigma(const std::vector<double>& poles) {
    if (poles.empty()) throw Error("poles: no pole to choose from");
    double least = std::fabs(poles.front());
    for (double pole : poles) least = std::min(least, std::fabs(pole));
    return least;
}

std::vector<size_t> pastLimit(const std::vector<double>& errors, double limit) {
    std::vector<size_t> misses;
    for (size_t i = 0; i < errors.size(); ++i)
        if (!(errors[i] <= limit)) misses.push_back(i);
    return misses;
}

size_t worstIndex(const std::vector<double>& values) {
    if (values.empty()) throw Error("poles: no value to choose from");
    size_t worst = 0;
    for (size_t i = 1; i < values.size(); ++i)
        if (values[i] > values[worst]) worst = i;
    return worst;
}

int runPolesBench(const PolesOptions& options) {
    if (!std::isfinite(options.limitPercent) || options.limitPercent <= 0.0)
        throw Error("poles: the limit must be a positive percentage");
    const std::vector<double>& grid = options.grid.empty() ? ladder::paperGrid() : options.grid;
    for (double value : grid)
        if (!std::isfinite(value) || value < 0.0) throw Error("poles: grid values must be finite and not negative");
    std::vector<PzRun> runs;
    for (double scale : pzScales()) {
        for (double rt : grid) {
            for (double ct : grid) {
                PzRun run;
                run.rt = rt;
                run.ct = ct;
                run.scale = scale;
                runs.push_back(run);
            }
        }
    }

    // Run the reference ladder
    std::string folder = options.folder;
    if (folder.empty()) folder = environment("SIGNOFF_DIR");
    if (folder.empty()) folder = "build/verify-poles";
    std::string deck = polesDeck(runs, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"));
    std::printf("poles: ngspice .pz of the 30-stage pi ladder, %zu points at %zu scales, in %s\n",
                grid.size() * grid.size(), pzScales().size(), folder.c_str());
    std::fflush(stdout);
    auto output = spice::run(folder, "pi30_pz", deck);
    auto measured = parsePzLog(output.log, runs);
    for (const PzRun& run : measured) {
        if (run.rejected.empty()) continue;
        std::printf("poles: run at rt %s ct %s scale %s set aside (%s)\n", spice::number(run.rt).c_str(),
                    spice::number(run.ct).c_str(), spice::number(run.scale).c_str(), run.rejected.c_str());
    }
    auto points = pickPoles(measured);

    // Compare sigma1 point by point
    std::vector<double> errors;
    std::vector<double> exact;
    std::vector<double> spreads;
    for (const auto& point : points) {
        // Count a point where the line's own search finds no pole as a 100 % miss, named below
        try {
            exact.push_back(line::smallestPole(point.rt, point.ct).sigma);
            errors.push_back(100.0 * std::fabs(point.sigma - exact.back()) / point.sigma);
        } catch (const Error& error) {
            std::printf("poles: the line gives no sigma1 at rt %s ct %s (%s)\n", spice::number(point.rt).c_str(),
                        spice::number(point.ct).c_str(), error.what());
            exact.push_back(0.0);
            errors.push_back(100.0);
        }
        spreads.push_back(point.spread);
    }
    size_t worst = worstIndex(errors);
    std::printf("poles: usable .pz runs agree on sigma1 within a relative %.2g\n", spreads[worstIndex(spreads)]);
    std::printf("poles: worst at rt %s ct %s, ngspice sigma1 %.12g against the line's %.12g\n",
                spice::number(points[worst].rt).c_str(), spice::number(points[worst].ct).c_str(),
                points[worst].sigma, exact[worst]);
    std::printf("worst_error_pct = %.6g\n", errors[worst]);

    // Histogram in tenths of the limit
    Histogram histogram(0.0, options.limitPercent, 10);
    for (double error : errors) histogram.add(error);
    std::fputs(histogram.render("poles: sigma1 error against the 30-stage pi ladder, percent").c_str(), stdout);

    // Name every miss
    auto misses = pastLimit(errors, options.limitPercent);
    for (size_t i : misses)
        std::printf("miss rt=%s ct=%s error=%.4g%%\n", spice::number(points[i].rt).c_str(),
                    spice::number(points[i].ct).c_str(), errors[i]);
    std::printf("poles: %zu of %zu points past the limit of %g %%\n", misses.size(), errors.size(),
                options.limitPercent);
    return 0;
}

}  // namespace dewl::verify
