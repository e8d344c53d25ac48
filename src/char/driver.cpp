// Driver model fit
#include "char/driver.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <mutex>
#include <nlohmann/json.hpp>
#include <sstream>

#include "char/processes.hpp"
#include "kit/cells.hpp"
#include "kit/corner.hpp"
#include "kit/libheader.hpp"
#include "kit/netlist.hpp"
#include "kit/techlef.hpp"
#include "spice/ngspice.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/units.hpp"
#include "views/liberty.hpp"

namespace dewl::characterise {

namespace {

using nlohmann::json;

constexpr int ladderStages = 30;
constexpr double fitReportShare = 0.03;

std::string edgeName(bool rising) { return rising ? "rise" : "fall"; }

std::string arcName(const model::DriverTable& arc) {
    return arc.cell + " " + arc.relatedPin + " " + edgeName(arc.inputRising) + " -> " + arc.pin + " " +
           edgeName(arc.outputRising);
}

bool edgeOf(const json& value, const std::string& what) {
    std::string text = value.get<std::string>();
    if (text == "rise") return true;
    if (text == "fall") return false;
    throw Error(what + ": edge '" + text + "' is neither rise nor fall");
}

// Node of an input pin in a fit-net deck, apart from the ladder's nodes
std::string inputNode(const std::string& pin) {
    std::string node = "in_";
    for (char c : pin) node += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return node;
}

// Node of each subcircuit port: every input on its own node, the supplies and the output
std::string instanceLine(const kit::Cell& cell, const kit::Subcircuit& subcircuit) {
    std::string line = "xdriver";
    for (const std::string& port : subcircuit.ports) {
        std::string node;
        if (std::find(cell.inputs.begin(), cell.inputs.end(), port) != cell.inputs.end()) node = inputNode(port);
        else if (port == cell.output) node = "drv";
        for (const kit::PowerPin& power : cell.powerPins)
            if (power.name == port) node = power.high ? "vdd" : "0";
        if (node.empty()) throw Error(subcircuit.name + ": port " + port + " is neither a pin nor a supply of the cell");
        line += " " + node;
    }
    return line + " " + subcircuit.name;
}

const kit::Arc& catalogueArc(const kit::Cell& cell, const std::string& relatedPin) {
    for (const kit::Arc& arc : cell.arcs)
        if (arc.relatedPin == relatedPin) return arc;
    throw Error(cell.name + ": no arc from pin " + relatedPin + " in the cell catalogue");
}

// Golden-section search of a function of one variable on [low, high]
double goldenMinimum(const std::function<double(double)>& cost, double low, double high, int iterations) {
    const double ratio = (std::sqrt(5.0) - 1.0) / 2.0;
    double a = low, b = high;
    double c = b - ratio * (b - a), d = a + ratio * (b - a);
    double fc = cost(c), fd = cost(d);
    for (int i = 0; i < iterations; ++i) {
        if (fc < fd) {
            b = d;
            d = c;
            fd = fc;
            c = b - ratio * (b - a);
            fc = cost(c);
        } else {
            a = c;
            c = d;
            fc = fd;
            d = a + ratio * (b - a);
            fd = cost(d);
        }
    }
    return fc < fd ? c : d;
}

}  // namespace

views::DriverFile readLumpedWaveforms(const std::string& path) {
    std::string text = readFile(path);
    views::DriverFile file;
    try {
        json document = json::parse(text);
        file.corner = document.at("corner").get<std::string>();
        file.vdd = document.at("vdd").get<double>();
        for (const json& cell : document.at("cells")) {
            for (const json& entry : cell.at("arcs")) {
                model::DriverTable arc;
                arc.cell = cell.at("cell").get<std::string>();
                arc.relatedPin = entry.at("related_pin").get<std::string>();
                arc.pin = entry.at("pin").get<std::string>();
                std::string what = path + ": " + arc.cell + " " + arc.relatedPin;
                arc.inputRising = edgeOf(entry.at("input_edge"), what);
                arc.outputRising = edgeOf(entry.at("output_edge"), what);
                for (double slew : entry.at("slews_ns").get<std::vector<double>>()) arc.slews.push_back(slew * 1e-9);
                for (double load : entry.at("loads_pf").get<std::vector<double>>()) arc.loads.push_back(load * 1e-12);
                auto levels = entry.at("levels").get<std::vector<double>>();
                auto grid = [&](const json& times, const std::string& key, size_t rows, size_t columns) {
                    std::vector<std::vector<timing::Waveform>> result;
                    if (times.size() != rows) throw Error(what + ": " + key + " does not match its slew axis");
                    for (const auto& row : times) {
                        if (row.size() != columns) throw Error(what + ": " + key + " does not match its load axis");
                        std::vector<timing::Waveform> line;
                        for (const auto& point : row) {
                            if (point.size() != levels.size())
                                throw Error(what + ": " + key + " does not match levels");
                            timing::Waveform waveform;
                            waveform.levels = levels;
                            for (const json& t : point) waveform.times.push_back(t.get<double>() * 1e-9);
                            line.push_back(waveform);
                        }
                        result.push_back(line);
                    }
                    return result;
                };
                arc.waveforms = grid(entry.at("times_ns"), "times_ns", arc.slews.size(), arc.loads.size());
                if (entry.contains("ramp_tail")) arc.rampTail = entry.at("ramp_tail").get<double>();
                if (entry.contains("input_shape_tails") != entry.contains("shaped_times_ns"))
                    throw Error(what + ": input_shape_tails and shaped_times_ns come together");
                if (entry.contains("input_shape_tails")) {
                    arc.shapes = entry.at("input_shape_tails").get<std::vector<double>>();
                    for (double slew : entry.at("shaped_slews_ns").get<std::vector<double>>())
                        arc.shapedSlews.push_back(slew * 1e-9);
                    for (double load : entry.at("shaped_loads_pf").get<std::vector<double>>())
                        arc.shapedLoads.push_back(load * 1e-12);
                    const json& shaped = entry.at("shaped_times_ns");
                    if (shaped.size() != arc.shapes.size())
                        throw Error(what + ": shaped_times_ns needs one grid per input shape");
                    for (const json& times : shaped)
                        arc.shapedWaveforms.push_back(
                            grid(times, "shaped_times_ns", arc.shapedSlews.size(), arc.shapedLoads.size()));
                }
                if (entry.contains("start_share") != entry.contains("persistence"))
                    throw Error(what + ": start_share and persistence come together");
                if (entry.contains("start_share")) {
                    arc.startShare = entry.at("start_share").get<double>();
                    for (double slew : entry.at("start_slews_ns").get<std::vector<double>>())
                        arc.startSlews.push_back(slew * 1e-9);
                    for (double load : entry.at("start_loads_pf").get<std::vector<double>>())
                        arc.startLoads.push_back(load * 1e-12);
                    for (double release : entry.at("start_releases_ns").get<std::vector<double>>())
                        arc.startReleases.push_back(release * 1e-9);
                    arc.persistence =
                        entry.at("persistence").get<std::vector<std::vector<std::vector<double>>>>();
                }
                if (arc.slews.empty() || arc.loads.empty()) throw Error(what + ": empty slew or load axis");
                file.entries.push_back({arc, {}});
            }
        }
    } catch (const json::exception& error) {
        throw Error(path + ": garbled lumped waveforms (" + std::string(error.what()) + ")");
    }
    if (file.entries.empty()) throw Error(path + ": no arcs");
    return file;
}

std::vector<FitNet> readFitNets(const std::string& path) {
    std::istringstream lines(readFile(path));
    std::vector<FitNet> nets;
    std::string line;
    int number = 0;
    bool header = false;
    while (std::getline(lines, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::vector<std::string> fields;
        std::stringstream split(line);
        std::string field;
        while (std::getline(split, field, ',')) fields.push_back(field);
        std::string where = path + ":" + std::to_string(number);
        if (!header) {
            if (line != "driver,layer,length_um,load_ff")
                throw Error(where + ": expected the header driver,layer,length_um,load_ff");
            header = true;
            continue;
        }
        if (fields.size() != 4) throw Error(where + ": expected four fields");
        FitNet net;
        net.driver = fields[0];
        net.layer = fields[1];
        try {
            size_t used = 0;
            net.lengthUm = std::stod(fields[2], &used);
            if (used != fields[2].size()) throw std::invalid_argument("length");
            net.load = std::stod(fields[3], &used) * 1e-15;
            if (used != fields[3].size()) throw std::invalid_argument("load");
        } catch (const std::exception&) {
            throw Error(where + ": length or load is not a number");
        }
        if (!(net.lengthUm > 0.0) || !(net.load >= 0.0)) throw Error(where + ": length must be positive");
        nets.push_back(net);
    }
    if (nets.empty()) throw Error(path + ": no fit nets");
    return nets;
}

void setResistance(model::DriverTable& table, const std::vector<double>& resistance, double matchLevel) {
    bool filled = table.waveforms.size() == table.slews.size();
    for (const auto& row : table.waveforms) filled = filled && row.size() == table.loads.size();
    if (!filled || resistance.size() != table.slews.size())
        throw Error(arcName(table) + ": one R_T per slew and a waveform at every grid point are needed");

    // Build each source behind its slew's R_T
    table.resistance = resistance;
    table.matchLevel = matchLevel;
    table.sources.clear();
    for (size_t i = 0; i < table.slews.size(); ++i) {
        std::vector<timing::Source> row;
        for (size_t j = 0; j < table.loads.size(); ++j)
            row.push_back(timing::buildSource(table.waveforms[i][j], resistance[i], table.loads[j],
                                              arcName(table) + " slew " + std::to_string(i) + " load " +
                                                  std::to_string(j)));
        table.sources.push_back(row);
    }
    timing::checkTable(table, arcName(table));
}

double errorRatio(double predicted, double reference) {
    return (predicted - reference) / std::max(0.05 * std::fabs(reference), 2e-12);
}

bool pastFitShare(double predicted, double reference) {
    return std::fabs(predicted - reference) > std::max(fitReportShare * std::fabs(reference), 1.2e-12);
}

std::pair<double, double> worstErrors(const views::FitSlew& slew) {
    std::pair<double, double> worst{0.0, 0.0};
    for (const views::FitNetError& net : slew.nets) {
        if (std::fabs(net.delayError) > std::fabs(worst.first)) worst.first = net.delayError;
        if (std::fabs(net.slewError) > std::fabs(worst.second)) worst.second = net.slewError;
    }
    return worst;
}

namespace {

// R_T may lie between a tenth and ten times the resistance the arc's lumped waveform shows at the load limit, and a
// fit within a thousandth (in log) of either bound has failed
constexpr double kResistanceSpan = 10.0;
constexpr double kOnBound = 1e-3;
constexpr double lowestMatch = 0.5;
constexpr double highestMatch = 0.95;

// A wire on which R_T hardly matters leaves the cost flat, so this pull (in squared error ratios) keeps its knot
// near the next one instead of wandering to the search bounds
constexpr double knotPull = 0.01;

// One slew of an arc on its own, without R_T, sources or wire knots
model::DriverTable singleSlew(const model::DriverTable& arc, size_t slewIndex) {
    model::DriverTable single = arc;
    single.slews.assign(1, arc.slews.at(slewIndex));
    single.waveforms.assign(1, arc.waveforms.at(slewIndex));
    single.resistance.clear();
    single.sources.clear();
    single.wireResistances.clear();
    single.wireRatios.clear();
    single.wireLimit = 0.0;
    single.resistanceScale.clear();
    single.matchLevels.clear();

    // The fit times ramps alone
    single.shapes.clear();
    single.shapedSlews.clear();
    single.shapedLoads.clear();
    single.shapedWaveforms.clear();
    single.startShare = 0.0;
    single.startSlews.clear();
    single.startLoads.clear();
    single.startReleases.clear();
    single.persistence.clear();
    return single;
}

// Sum of squared error ratios of far-end delay and slew; a net that cannot be timed costs the most
double slewCost(const model::DriverTable& single, const std::vector<FitReference>& references,
                const timing::Thresholds& thresholds, double resistance, double matchLevel) {
    model::DriverTable table = single;
    setResistance(table, {resistance}, matchLevel);
    double sum = 0.0;
    for (const FitReference& reference : references) {
        try {
            timing::EdgeResult edge =
                timing::timeEdge(table, single.slews[0], reference.wire, thresholds, timing::CeffLimits{}, "fit");
            double delay = errorRatio(edge.delay, reference.delay);
            double slew = errorRatio(edge.slew, reference.slew);
            sum += delay * delay + slew * slew;
        } catch (const Error&) {
            return std::numeric_limits<double>::max();
        }
    }
    return sum;
}

}  // namespace

std::pair<double, double> resistanceBounds(const model::DriverTable& arc, size_t slewIndex) {
    std::string what = arcName(arc) + " slew " + std::to_string(slewIndex);
    if (slewIndex >= arc.waveforms.size() || arc.waveforms[slewIndex].empty() || arc.loads.empty())
        throw Error(what + ": no lumped waveform at the load limit to bound R_T by");
    const model::Waveform& heaviest = arc.waveforms[slewIndex].back();
    auto timeAt = [&](double level) {
        for (size_t k = 0; k < heaviest.levels.size() && k < heaviest.times.size(); ++k)
            if (std::fabs(heaviest.levels[k] - level) < 1e-12) return heaviest.times[k];
        throw Error(what + ": the lumped waveform has no level " + fixed(level, 2));
    };
    double lumped = (timeAt(0.8) - timeAt(0.5)) / (arc.loads.back() * std::log(2.5));
    if (!(lumped > 0.0) || !std::isfinite(lumped))
        throw Error(what + ": the lumped waveform at the load limit gives no resistance");
    return {lumped / kResistanceSpan, lumped * kResistanceSpan};
}

SlewFit fitResistance(const model::DriverTable& arc, size_t slewIndex, const std::vector<FitReference>& references,
                      const timing::Thresholds& thresholds, double matchLevel) {
    if (references.empty()) throw Error(arcName(arc) + ": no fit nets to fit R_T on");
    model::DriverTable single = singleSlew(arc, slewIndex);
    auto cost = [&](double logResistance) {
        return slewCost(single, references, thresholds, std::exp(logResistance), matchLevel);
    };

    // Scan by factors of two from one bound to the other, then refine between the neighbours of the best
    auto [lowest, highest] = resistanceBounds(arc, slewIndex);
    std::vector<double> grid, costs;
    for (double value = std::log(lowest); value < std::log(highest) + 1e-9; value += std::log(2.0)) {
        grid.push_back(std::min(value, std::log(highest)));
        costs.push_back(cost(grid.back()));
    }
    size_t best = leastIndex(costs);
    if (costs[best] == std::numeric_limits<double>::max())
        throw Error(arcName(arc) + ": no R_T times the fit nets at slew " + fixed(arc.slews[slewIndex] * 1e12, 1) +
                    " ps");
    double low = grid[best > 0 ? best - 1 : 0];
    double high = grid[std::min(best + 1, grid.size() - 1)];
    SlewFit fit;
    fit.resistance = std::exp(goldenMinimum(cost, low, high, 20));
    fit.cost = cost(std::log(fit.resistance));
    refuseBound(arc, slewIndex, fit.resistance, lowest, highest);
    return fit;
}

void refuseBound(const model::DriverTable& arc, size_t slewIndex, double resistance, double lowest, double highest) {
    for (double bound : {lowest, highest})
        if (std::fabs(std::log(resistance / bound)) < kOnBound)
            throw Error(arcName(arc) + ": the fit of R_T at slew " + fixed(arc.slews.at(slewIndex) * 1e12, 1) +
                        " ps failed, ending on its bound of " + fixed(bound * 1e-3, 4) + " kohm (" +
                        (bound == lowest ? "a tenth of" : "ten times") +
                        " the resistance of the lumped waveform at the load limit)");
}

size_t leastIndex(const std::vector<double>& values) {
    if (values.empty()) throw Error("fit: no values to choose from");
    size_t least = 0;
    for (size_t k = 1; k < values.size(); ++k)
        if (values[k] < values[least]) least = k;
    return least;
}

std::vector<std::vector<size_t>> wireGroups(const std::vector<FitReference>& references) {
    std::vector<double> resistances, capacitances;
    for (const FitReference& reference : references) {
        if (!(reference.wire.resistance > 0.0)) throw Error("fit: a fit net has no wire resistance");
        if (!(reference.wire.capacitance > 0.0)) throw Error("fit: a fit net has no wire capacitance");
        resistances.push_back(reference.wire.resistance);
        capacitances.push_back(reference.wire.capacitance);
    }

    // Group by resistance inside each layer family, so a short resistive wire never shares a knot with a long one
    std::vector<std::vector<size_t>> groups;
    for (std::vector<size_t> family : timing::layerFamilies(resistances, capacitances)) {
        std::stable_sort(family.begin(), family.end(),
                         [&](size_t a, size_t b) { return resistances[a] < resistances[b]; });
        size_t first = groups.size();
        for (size_t n : family) {
            if (groups.size() == first || resistances[n] > 1.25 * resistances[groups.back().front()])
                groups.emplace_back();
            groups.back().push_back(n);
        }
    }

    // Order the groups by their least resistance
    std::stable_sort(groups.begin(), groups.end(), [&](const std::vector<size_t>& a, const std::vector<size_t>& b) {
        return resistances[a.front()] < resistances[b.front()];
    });
    return groups;
}

double familyRatio(const std::vector<FitReference>& references, const std::vector<size_t>& group) {
    std::vector<double> resistances, capacitances;
    for (const FitReference& reference : references) {
        resistances.push_back(reference.wire.resistance);
        capacitances.push_back(reference.wire.capacitance);
    }
    for (const std::vector<size_t>& family : timing::layerFamilies(resistances, capacitances))
        if (std::find(family.begin(), family.end(), group.front()) != family.end())
            return resistances[family.front()] / capacitances[family.front()];
    throw Error("fit: a wire group lies in no layer family");
}

KnotFit fitKnot(const model::DriverTable& arc, size_t slewIndex, const std::vector<FitReference>& references,
                const timing::Thresholds& thresholds, const KnotFit& start, const KnotFit* anchor) {
    if (references.empty()) throw Error(arcName(arc) + ": no fit nets at a wire knot");
    if (!(start.resistance > 0.0)) throw Error(arcName(arc) + ": a knot fit needs a positive R_T to start from");
    model::DriverTable single = singleSlew(arc, slewIndex);
    auto cost = [&](double logResistance, double level) {
        double sum = slewCost(single, references, thresholds, std::exp(logResistance), level);
        if (anchor && sum < std::numeric_limits<double>::max()) {
            double apart = logResistance - std::log(anchor->resistance);
            double levels = (level - anchor->matchLevel) / 0.1;
            sum += knotPull * (apart * apart + levels * levels);
        }
        return sum;
    };

    // Alternate R_T and the match level, each within a window around the last value
    auto [lowest, highest] = resistanceBounds(arc, slewIndex);
    double logLow = std::log(lowest), logHigh = std::log(highest);
    double logResistance = std::clamp(std::log(start.resistance), logLow, logHigh);
    double level = std::clamp(start.matchLevel, lowestMatch, highestMatch);
    for (int round = 0; round < 3; ++round) {
        logResistance = goldenMinimum([&](double value) { return cost(value, level); },
                                      std::max(logLow, logResistance - std::log(2.0)),
                                      std::min(logHigh, logResistance + std::log(2.0)), 12);
        level = goldenMinimum([&](double value) { return cost(logResistance, value); },
                              std::max(lowestMatch, level - 0.15), std::min(highestMatch, level + 0.15), 12);
    }
    KnotFit fit;
    fit.resistance = std::exp(logResistance);
    fit.matchLevel = level;
    fit.cost = cost(logResistance, level);
    if (fit.cost == std::numeric_limits<double>::max())
        throw Error(arcName(arc) + ": no R_T and match level time the fit nets at slew " +
                    fixed(arc.slews[slewIndex] * 1e12, 1) + " ps");
    refuseBound(arc, slewIndex, fit.resistance, lowest, highest);
    return fit;
}

namespace {

// Shares of the swing of the corner's delay and slew thresholds for each output edge
struct EdgeThresholds {
    timing::Thresholds rising;
    timing::Thresholds falling;
    double inputRise = 0.5;
    double inputFall = 0.5;
};

EdgeThresholds edgeThresholds(const kit::LibertyHeader& header) {
    EdgeThresholds result;
    result.rising = {header.outputRise / 100, header.slewLowerRise / 100, header.slewUpperRise / 100};
    result.falling = {1 - header.outputFall / 100, 1 - header.slewUpperFall / 100, 1 - header.slewLowerFall / 100};
    result.inputRise = header.inputRise / 100;
    result.inputFall = header.inputFall / 100;
    return result;
}

// PWL of the switching input's ramp at one slew
std::string fitInput(const model::DriverTable& arc, double slew, double vdd) {
    double from = arc.inputRising ? 0.0 : vdd;
    double to = arc.inputRising ? vdd : 0.0;
    return "0 " + spice::exact(from) + " 50p " + spice::exact(from) + " " + spice::exact(50e-12 + slew / 0.6) + " " +
           spice::exact(to);
}

// PWL of every input of the cell at one slew of an arc: the ramp on its pin and each side pin's level
std::vector<std::pair<std::string, std::string>> fitInputs(const kit::Cell& cell, const model::DriverTable& arc,
                                                           double slew, double vdd) {
    const kit::Arc& own = catalogueArc(cell, arc.relatedPin);
    std::vector<std::pair<std::string, std::string>> inputs;
    for (const std::string& pin : cell.inputs) {
        if (pin == arc.relatedPin) {
            inputs.push_back({pin, fitInput(arc, slew, vdd)});
            continue;
        }
        auto side = own.sideState.find(pin);
        if (side == own.sideState.end())
            throw Error(cell.name + ": arc " + arc.relatedPin + " has no side state for " + pin);
        inputs.push_back({pin, "0 " + spice::exact(side->second ? vdd : 0.0)});
    }
    return inputs;
}

std::string sourceName(const std::string& pin) { return "v" + inputNode(pin); }

// Resistance and half capacitance of one ladder section of a fit net
std::pair<double, double> ladderSection(const timing::Wire& wire) {
    return {wire.resistance / ladderStages, wire.capacitance / ladderStages / 2};
}

// The .control lines of one transient per fit net and slew of one arc, for slews first to last (not included). Each
// net's ladder and load and each slew's inputs are set by alter, since a reset would read the model library again,
// and each run's plot is destroyed once measured, because every plot kept makes the later runs slower.
std::string fitRuns(const kit::Cell& cell, const model::DriverTable& arc, const std::vector<FitReference>& references,
                    const timing::Thresholds& thresholds, double inputLevel, double vdd, size_t first, size_t last) {
    auto volts = [&](double share) { return spice::number(arc.outputRising ? share * vdd : (1 - share) * vdd); };
    std::string sense = arc.outputRising ? " rise=1\n" : " fall=1\n";
    std::string label = arc.relatedPin + " " + edgeName(arc.inputRising);
    std::ostringstream runs;
    for (size_t n = 0; n < references.size(); ++n) {
        const timing::Wire& wire = references[n].wire;

        // Set the ladder's sections and the load of this net
        auto [resistance, capacitance] = ladderSection(wire);
        for (int stage = 1; stage <= ladderStages; ++stage)
            runs << "alter @r.xs" << stage << ".rwire[resistance] = " << spice::exact(resistance) << "\n"
                 << "alter @c.xs" << stage << ".cnear[capacitance] = " << spice::exact(capacitance) << "\n"
                 << "alter @c.xs" << stage << ".cfar[capacitance] = " << spice::exact(capacitance) << "\n";
        runs << "alter cload = " << spice::exact(wire.load) << "\n";

        for (size_t i = first; i < last; ++i) {
            // Stop by count from the lumped settling time at the next grid load and the wire's own RC
            size_t j = std::lower_bound(arc.loads.begin(), arc.loads.end(), wire.capacitance + wire.load) -
                       arc.loads.begin();
            double settle = std::max(arc.waveforms[i][std::min(j, arc.loads.size() - 1)].times.back(), 0.0);
            double stop = 100e-12 + arc.slews[i] / 1.2 + 1.5 * settle +
                          5.0 * wire.resistance * (wire.capacitance / 2 + wire.load);

            for (const auto& [pin, wave] : fitInputs(cell, arc, arc.slews[i], vdd))
                runs << "alter @" << sourceName(pin) << "[pwl] = [ " << wave << " ]\n";
            runs << "tran " << spice::number(stop / 5000) << " " << spice::number(stop) << "\n"
                 << "meas tran tin when v(" << inputNode(arc.relatedPin) << ")=" << spice::number(inputLevel)
                 << (arc.inputRising ? " rise=1\n" : " fall=1\n")
                 << "meas tran tnear when v(drv)=" << volts(thresholds.delay) << sense
                 << "meas tran tlow when v(far)=" << volts(thresholds.slewLower) << sense
                 << "meas tran tmid when v(far)=" << volts(thresholds.delay) << sense
                 << "meas tran thigh when v(far)=" << volts(thresholds.slewUpper) << sense
                 << "echo \"fitnet " << label << " " << i << " " << n << " $&tin $&tnear $&tlow $&tmid $&thigh\"\n"
                 << "destroy all\n";
        }
    }
    return runs.str();
}

// One arc's part of a fit-net process: the arc and its slews first to last (not included)
struct FitUnit {
    size_t arc = 0;
    size_t first = 0;
    size_t last = 0;
};

}  // namespace

std::vector<std::vector<std::vector<FitTiming>>> readFitLog(const std::string& log, const std::string& deckPath,
                                                            const std::vector<FitShare>& shares) {
    std::vector<std::vector<std::vector<FitTiming>>> timings(shares.size());
    std::vector<std::vector<std::vector<bool>>> seen(shares.size());
    for (size_t s = 0; s < shares.size(); ++s) {
        if (shares[s].last < shares[s].first) throw Error(deckPath + ": a fit share ends before it starts");
        timings[s].assign(shares[s].last - shares[s].first, std::vector<FitTiming>(shares[s].nets));
        seen[s].assign(shares[s].last - shares[s].first, std::vector<bool>(shares[s].nets, false));
    }
    auto number = [&](const std::string& text, const std::string& line) {
        size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != text.size() || !std::isfinite(value))
            throw Error(deckPath + ": a fitnet line cannot be read: '" + line + "'");
        return value;
    };
    spice::RunOutput output{deckPath, log};
    for (const auto& row : spice::records(output, "fitnet")) {
        std::string line = "fitnet";
        for (const auto& word : row) line += " " + word;
        if (row.size() != 9) throw Error(deckPath + ": a fitnet line has " + std::to_string(row.size()) + " fields: '" + line + "'");
        if (row[1] != "rise" && row[1] != "fall") throw Error(deckPath + ": a fitnet line cannot be read: '" + line + "'");
        double slewIndex = number(row[2], line);
        double netIndex = number(row[3], line);
        if (slewIndex < 0 || netIndex < 0 || slewIndex != std::floor(slewIndex) || netIndex != std::floor(netIndex))
            throw Error(deckPath + ": a fitnet line cannot be read: '" + line + "'");
        size_t i = static_cast<size_t>(slewIndex);
        size_t n = static_cast<size_t>(netIndex);
        bool rising = row[1] == "rise";
        size_t s = 0;
        while (s < shares.size() && !(shares[s].relatedPin == row[0] && shares[s].inputRising == rising &&
                                      i >= shares[s].first && i < shares[s].last && n < shares[s].nets))
            ++s;
        if (s == shares.size()) throw Error(deckPath + ": a fitnet line of no arc, slew and net of the deck: '" + line + "'");
        double input = number(row[4], line);
        timings[s][i - shares[s].first][n].delay = number(row[7], line) - input;
        timings[s][i - shares[s].first][n].slew = number(row[8], line) - number(row[6], line);
        number(row[5], line);
        seen[s][i - shares[s].first][n] = true;
    }
    for (size_t s = 0; s < shares.size(); ++s)
        for (size_t i = shares[s].first; i < shares[s].last; ++i)
            for (size_t n = 0; n < shares[s].nets; ++n)
                if (!seen[s][i - shares[s].first][n])
                    throw Error(deckPath + ": no result for " + shares[s].relatedPin + " " +
                                edgeName(shares[s].inputRising) + " slew " + std::to_string(i) + " net " +
                                std::to_string(n));
    return timings;
}

views::DriverFile fitDrivers(const std::string& lumpedJsonPath, const std::string& libertyPath,
                             const std::string& netlistDir, const std::string& outDir, const std::string& cornerName,
                             int parallel, Progress& progress, const std::string& fitNetsPath) {
    const kit::Corner& corner = kit::corner(cornerName);
    views::DriverFile file = readLumpedWaveforms(lumpedJsonPath);
    if (file.corner != corner.name)
        throw Error(lumpedJsonPath + ": written for corner " + file.corner + ", not " + corner.name);
    EdgeThresholds thresholds = edgeThresholds(kit::readLibertyHeader(libertyPath));
    auto pins = views::readLibertyPins(libertyPath);
    std::vector<FitNet> nets =
        readFitNets(fitNetsPath.empty() ? std::string(DEWL_SOURCE_DIR) + "/tests/cases/fit_nets.csv" : fitNetsPath);
    std::string techLef = kit::techLefPath(corner);
    std::string deckTemplate = spice::loadTemplate("fit_net");

    // Take the fit nets of each driver that lie inside its limit
    std::vector<std::vector<FitReference>> arcReferences(file.entries.size());
    std::vector<std::vector<std::vector<FitReference>>> arcMeasured(file.entries.size());
    std::vector<std::string> leftOut(file.entries.size());
    for (size_t a = 0; a < file.entries.size(); ++a) {
        const model::DriverTable& arc = file.entries[a].table;
        double limit = arc.loads.back();
        auto cellPins = pins.find(arc.cell);
        if (cellPins == pins.end()) throw Error(libertyPath + ": no cell " + arc.cell);
        for (const auto& [name, pin] : cellPins->second)
            if (pin.direction == "output" && pin.maxCapacitance > 0.0) limit = std::min(limit, pin.maxCapacitance);
        for (const FitNet& net : nets) {
            if (net.driver != arc.cell) continue;
            kit::WireRC rc = kit::wireRC(techLef, net.layer);
            FitReference reference;
            reference.net = net;
            reference.wire = {rc.ohmPerUm * net.lengthUm, rc.faradPerUm * net.lengthUm, net.load};
            double total = reference.wire.capacitance + net.load;
            if (total > limit) {
                leftOut[a] += "fit: " + arcName(arc) + ": fit net " + net.layer + " " + fixed(net.lengthUm, 0) +
                              " um left out, " + fixed(total * 1e15, 1) + " fF lies past the limit " +
                              fixed(limit * 1e15, 1) + " fF\n";
                continue;
            }
            arcReferences[a].push_back(reference);
        }
        if (arcReferences[a].empty()) throw Error(arcName(arc) + ": no fit net lies inside the driver's limit");
        arcMeasured[a].assign(arc.slews.size(), arcReferences[a]);
    }

    // Group each arc's fast and slow halves by cell, and estimate each half's cost from its transients, each at
    // least 5000 steps long
    std::vector<std::string> cellNames;
    std::vector<kit::Subcircuit> subcircuits;
    std::vector<std::vector<FitUnit>> units;
    std::vector<std::vector<double>> costs;
    size_t netRuns = 0;
    for (size_t a = 0; a < file.entries.size(); ++a) {
        const model::DriverTable& arc = file.entries[a].table;
        size_t group = std::find(cellNames.begin(), cellNames.end(), arc.cell) - cellNames.begin();
        if (group == cellNames.size()) {
            cellNames.push_back(arc.cell);
            subcircuits.push_back(kit::readSubcircuit(netlistDir + "/" + arc.cell + ".spice", arc.cell));
            units.emplace_back();
            costs.emplace_back();
        }
        netRuns += arc.slews.size() * arcReferences[a].size();
        size_t half = (arc.slews.size() + 1) / 2;
        for (auto [first, last] : {std::pair{size_t(0), half}, std::pair{half, arc.slews.size()}}) {
            if (first >= last) continue;
            units[group].push_back({a, first, last});
            costs[group].push_back(static_cast<double>((last - first) * arcReferences[a].size()) * 5000.0 *
                                   stepSeconds(transistorCount(subcircuits[group].text)));
        }
    }

    // Run each cell's fit nets in as few ngspice processes as keep every slot busy
    auto processes = planProcesses(costs, modelLoadSeconds, parallel);
    std::vector<std::string> cellFolders;
    for (const auto& name : cellNames) cellFolders.push_back(outDir + "/runs/fit/" + name);
    auto folders = processFolders(processes, cellFolders);
    std::vector<std::function<void()>> runs;
    for (size_t k = 0; k < processes.size(); ++k)
        runs.push_back([&, k]() {
            const Process& process = processes[k];
            const kit::Cell& cell = kit::cell(cellNames[process.group]);
            const kit::Subcircuit& subcircuit = subcircuits[process.group];
            std::vector<FitShare> shares;
            std::vector<std::string> labels;
            std::string points;
            size_t count = 0;
            for (size_t u : process.units) {
                const FitUnit& unit = units[process.group][u];
                const model::DriverTable& arc = file.entries[unit.arc].table;
                const timing::Thresholds& edge = arc.outputRising ? thresholds.rising : thresholds.falling;
                double inputLevel = (arc.inputRising ? thresholds.inputRise : thresholds.inputFall) * corner.vdd;
                shares.push_back({arc.relatedPin, arc.inputRising, unit.first, unit.last, arcReferences[unit.arc].size()});
                std::string label = arc.relatedPin + " " + edgeName(arc.inputRising);
                if (std::find(labels.begin(), labels.end(), label) == labels.end()) labels.push_back(label);
                points += fitRuns(cell, arc, arcReferences[unit.arc], edge, inputLevel, corner.vdd, unit.first, unit.last);
                count += (unit.last - unit.first) * arcReferences[unit.arc].size();
            }

            // Write the first run's inputs, ladder and load into the circuit
            const FitUnit& opening = units[process.group][process.units.front()];
            const model::DriverTable& first = file.entries[opening.arc].table;
            const timing::Wire& wire = arcReferences[opening.arc].front().wire;
            std::string sources;
            for (const auto& [pin, wave] : fitInputs(cell, first, first.slews[opening.first], corner.vdd))
                sources += (sources.empty() ? "" : "\n") + sourceName(pin) + " " + inputNode(pin) + " 0 pwl(" + wave + ")";
            std::string arcs;
            for (const auto& label : labels) arcs += (arcs.empty() ? "" : ", ") + label;
            std::string deck = spice::fillTemplate(deckTemplate,
                                                   {{"cell", cell.name},
                                                    {"arcs", arcs},
                                                    {"header", kit::modelHeader(corner)},
                                                    {"subckt", subcircuit.text},
                                                    {"sources", sources},
                                                    {"rseg", spice::exact(ladderSection(wire).first)},
                                                    {"chalf", spice::exact(ladderSection(wire).second)},
                                                    {"cload", spice::exact(wire.load)},
                                                    {"instance", instanceLine(cell, subcircuit)},
                                                    {"runs", points}},
                                                   "fit_net");
            std::string log = folders[k] + "/fit_net.log";
            std::error_code code;
            std::filesystem::remove(log, code);
            progress.watch(log, "fitnet", false);
            spice::RunOutput output = spice::run(folders[k], "fit_net", deck);
            auto timings = readFitLog(output.log, output.deckPath, shares);
            for (size_t s = 0; s < shares.size(); ++s) {
                size_t a = units[process.group][process.units[s]].arc;
                for (size_t i = shares[s].first; i < shares[s].last; ++i)
                    for (size_t n = 0; n < shares[s].nets; ++n) {
                        arcMeasured[a][i][n].delay = timings[s][i - shares[s].first][n].delay;
                        arcMeasured[a][i][n].slew = timings[s][i - shares[s].first][n].slew;
                    }
            }
            progress.unwatch(log);
            progress.add(count);
        });
    auto started = std::chrono::steady_clock::now();
    auto seconds = [&]() {
        return fixed(std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count(), 1);
    };
    progress.begin("fit: fit nets", netRuns, "runs");
    spice::runAll(runs, parallel);
    progress.end("in " + std::to_string(runs.size()) + " ngspice processes");

    std::vector<std::string> misses;
    std::mutex printing;
    std::vector<std::function<void()>> jobs;
    progress.begin("fit: R_T and match levels", file.entries.size(), "arcs");
    for (size_t a = 0; a < file.entries.size(); ++a) {
        jobs.push_back([&, a]() {
            views::DriverEntry& entry = file.entries[a];
            model::DriverTable& arc = entry.table;
            const timing::Thresholds& edge = arc.outputRising ? thresholds.rising : thresholds.falling;
            const std::vector<FitReference>& references = arcReferences[a];
            const std::vector<std::vector<FitReference>>& measured = arcMeasured[a];
            std::ostringstream report;
            report << leftOut[a];

            // Fit R_T and the match level at every wire knot, from the most resistive wire down
            std::vector<std::vector<size_t>> groups = wireGroups(references);
            std::vector<double> knots, ratios;
            for (const auto& group : groups) {
                double sum = 0.0;
                for (size_t n : group) sum += references[n].wire.resistance;
                knots.push_back(sum / group.size());
                ratios.push_back(familyRatio(references, group));
            }
            std::vector<std::vector<KnotFit>> fits(arc.slews.size(), std::vector<KnotFit>(groups.size()));
            for (size_t i = 0; i < arc.slews.size(); ++i) {
                for (size_t k = groups.size(); k-- > 0;) {
                    std::vector<FitReference> subset;
                    for (size_t n : groups[k]) subset.push_back(measured[i][n]);
                    KnotFit start;
                    start.matchLevel = 0.65;
                    if (i > 0) start = fits[i - 1][k];
                    else if (k + 1 < groups.size()) start = fits[i][k + 1];
                    else start.resistance = fitResistance(arc, i, subset, edge, start.matchLevel).resistance;
                    fits[i][k] = fitKnot(arc, i, subset, edge, start, k + 1 < groups.size() ? &fits[i][k + 1] : nullptr);
                }
            }

            // Keep R_T of the most resistive knot per slew, and the others as shares of it
            std::vector<double> resistance;
            for (const auto& row : fits) resistance.push_back(row.back().resistance);
            setResistance(arc, resistance, fits.front().front().matchLevel);
            arc.wireResistances = knots;
            arc.wireRatios = ratios;
            for (const auto& reference : measured.front())
                arc.wireLimit = std::max(arc.wireLimit, reference.wire.resistance);
            for (size_t i = 0; i < arc.slews.size(); ++i) {
                std::vector<double> scale, levels;
                for (const KnotFit& fit : fits[i]) {
                    scale.push_back(fit.resistance / resistance[i]);
                    levels.push_back(fit.matchLevel);
                }
                arc.resistanceScale.push_back(scale);
                arc.matchLevels.push_back(levels);
            }
            timing::checkTable(arc, arcName(arc));

            // Keep and report each fit net's error
            for (size_t i = 0; i < arc.slews.size(); ++i) {
                views::FitSlew fit;
                fit.slew = arc.slews[i];
                std::string slewName = arcName(arc) + " slew " + fixed(arc.slews[i] * 1e12, 1) + " ps";
                for (const FitReference& reference : measured[i]) {
                    timing::EdgeResult result = timing::timeEdge(arc, arc.slews[i], reference.wire, edge,
                                                                 timing::CeffLimits{}, "fit net");
                    views::FitNetError error{reference.net.layer, reference.net.lengthUm, reference.net.load,
                                             result.delay / reference.delay - 1, result.slew / reference.slew - 1};
                    fit.nets.push_back(error);
                    if (pastFitShare(result.delay, reference.delay) || pastFitShare(result.slew, reference.slew)) {
                        std::string miss = slewName + ": fit net " + reference.net.layer + " " +
                                           fixed(reference.net.lengthUm, 0) + " um past 3 % (delay " +
                                           fixed(100 * error.delayError, 2) + " %, slew " +
                                           fixed(100 * error.slewError, 2) + " %)";
                        report << "fit: " << miss << "\n";
                        std::lock_guard<std::mutex> guard(printing);
                        misses.push_back(miss);
                    }
                }
                auto [worstDelay, worstSlew] = worstErrors(fit);
                std::string resistances, levels;
                for (const KnotFit& fit : fits[i]) {
                    resistances += (resistances.empty() ? "" : "/") + fixed(fit.resistance * 1e-3, 2);
                    levels += (levels.empty() ? "" : "/") + fixed(fit.matchLevel, 2);
                }
                report << "fit: " << slewName << ": R_T " << resistances << " kohm, match " << levels
                       << ", worst delay " << fixed(100 * worstDelay, 2) << " %, worst slew "
                       << fixed(100 * worstSlew, 2) << " %\n";
                entry.fit.push_back(fit);
            }
            progress.note(report.str());
            progress.add(1);
        });
    }
    spice::runAll(jobs, parallel);
    progress.end();
    progress.note("fit: " + std::to_string(jobs.size()) + " arcs, " + seconds() + " s in all");

    // Stop before writing anything when a fit net is past 3 %
    if (!misses.empty()) {
        std::string text = "fit: " + std::to_string(misses.size()) + " fit nets past 3 %, no driver model written";
        for (const std::string& miss : misses) text += "\n  " + miss;
        throw Error(text);
    }

    return file;
}

}  // namespace dewl::characterise
