// Cell characterisation
#include "char/characterise.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "char/processes.hpp"
#include "kit/cellsize.hpp"
#include "model/driver.hpp"
#include "spice/ngspice.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/progress.hpp"
#include "util/units.hpp"

namespace dewl::characterise {

namespace {

const double startTime = 10e-12;

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string node(const std::string& pin) { return lower(pin); }

double seconds(std::chrono::steady_clock::time_point since) {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - since).count();
}

std::string edgeWord(bool rising) { return rising ? "rise" : "fall"; }

// Swing share of the 20-80 % ramp for an input edge
double rampShare(const kit::LibertyHeader& header, bool rising) {
    return rising ? (header.slewUpperRise - header.slewLowerRise) / 100.0
                  : (header.slewUpperFall - header.slewLowerFall) / 100.0;
}

// Figures echoed under one tagged line of a log
struct Record {
    std::string label;
    std::map<std::string, double> values;
};

// "name = value" lines of a log, grouped under the last "TAG index label" line; a garbled index or value is an error
std::map<int, Record> pointRecords(const std::string& log, const std::string& tag, const std::string& deck) {
    std::map<int, Record> blocks;
    static const std::regex figure(R"(^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.]\S*)(\s|$))");
    std::istringstream lines(log);
    std::string line;
    bool open = false;
    int key = 0;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == tag) {
            if (!(words >> key)) throw Error(deck + ": cannot read '" + line + "'");
            std::string label, word;
            while (words >> word) label += (label.empty() ? "" : " ") + word;
            open = true;
            blocks[key].label = label;
            continue;
        }
        std::smatch match;
        if (!open || !std::regex_search(line, match, figure)) continue;
        std::string text = match[2];
        size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != text.size() || !std::isfinite(value))
            throw Error(deck + ": " + tag + " " + std::to_string(key) + " has a garbled value in '" + line + "'");
        blocks[key].values[match[1]] = value;
    }
    return blocks;
}

double need(const std::map<std::string, double>& values, const std::string& name, const std::string& deck) {
    auto found = values.find(name);
    if (found == values.end()) throw Error(deck + ": no value for " + name);
    return found->second;
}

// Level of the input pins in a state, numbered bit by bit in the cell's input order
std::map<std::string, int> inputState(const kit::Cell& cell, unsigned bits) {
    std::map<std::string, int> state;
    for (size_t i = 0; i < cell.inputs.size(); ++i) state[cell.inputs[i]] = (bits >> i) & 1u;
    return state;
}

double leakageOf(const CellModel& model, const std::map<std::string, int>& state) {
    for (const auto& entry : model.leakage)
        if (entry.inputs == state) return entry.power;
    throw Error(model.name + ": no leakage state for an arc's inputs");
}

}  // namespace

std::string connections(const kit::Cell& cell, const kit::Subcircuit& subcircuit) {
    std::string text;
    for (const std::string& port : subcircuit.ports) {
        std::string name = port;
        std::string tie;
        for (const auto& pin : cell.inputs)
            if (lower(pin) == lower(name)) tie = node(pin);
        if (lower(cell.output) == lower(name)) tie = node(cell.output);
        for (const auto& power : cell.powerPins)
            if (lower(power.name) == lower(name)) tie = power.high ? "vdd" : "0";
        if (tie.empty()) throw Error(subcircuit.name + ": port " + port + " is neither a pin nor a supply of the cell");
        text += (text.empty() ? "" : " ") + tie;
    }

    // Every pin of the catalogue must be a port
    auto hasPort = [&](const std::string& pin) {
        for (const auto& port : subcircuit.ports)
            if (lower(port) == lower(pin)) return true;
        return false;
    };
    for (const auto& pin : cell.inputs)
        if (!hasPort(pin)) throw Error(subcircuit.name + ": netlist has no port " + pin);
    if (!hasPort(cell.output)) throw Error(subcircuit.name + ": netlist has no port " + cell.output);
    for (const auto& power : cell.powerPins)
        if (!hasPort(power.name)) throw Error(subcircuit.name + ": netlist has no port " + power.name);
    return text;
}

void confirmLoadLimit(const std::string& cell, double worstTransition, double slewLimit) {
    if (!(worstTransition >= 0.95 * slewLimit) || !(worstTransition <= 1.005 * slewLimit))
        throw Error(cell + ": the grid gives an output slew of " + spice::number(worstTransition) +
                    " s at max_capacitance, against the limit of " + spice::number(slewLimit) + " s");
}

Window pointWindow(double slew, double load, double maxCapacitance, double slewLimit, double share) {
    if (!(slew > 0.0) || !(load >= 0.0) || !(maxCapacitance > 0.0))
        throw Error("point window: the slew must be positive and the load not negative");
    double ramp = slew / share;
    double outputSlew = slewLimit * (load + 0.02 * maxCapacitance) / maxCapacitance;
    Window window;
    window.stop = startTime + ramp + 0.2e-9 + 6.0 * outputSlew;
    window.maxStep = std::clamp(std::max(ramp, outputSlew) / 50.0, 0.1e-12, 5e-12);
    return window;
}

double inputStep(double ramp) { return std::max(ramp / 50.0, 0.1e-12); }

std::vector<double> measuredLevels(const kit::LibertyHeader& header, bool outputRising) {
    std::vector<double> levels = waveformLevels();
    auto share = [&](double pct) { return outputRising ? pct / 100.0 : 1.0 - pct / 100.0; };
    double delay = share(outputRising ? header.outputRise : header.outputFall);
    double low = share(outputRising ? header.slewLowerRise : header.slewUpperFall);
    double high = share(outputRising ? header.slewUpperRise : header.slewLowerFall);
    for (double extra : {delay, low, high}) {
        bool present = false;
        for (double level : levels)
            if (std::fabs(level - extra) < 1e-9) present = true;
        if (!present) levels.push_back(extra);
    }
    return levels;
}

namespace {

size_t levelIndex(const std::vector<double>& levels, double share) {
    for (size_t i = 0; i < levels.size(); ++i)
        if (std::fabs(levels[i] - share) < 1e-9) return i;
    throw Error("no measured level at " + spice::number(share));
}

}  // namespace

ReceiverWindows receiverWindows(const kit::LibertyHeader& header, bool inputRising) {
    ReceiverWindows windows;
    if (inputRising) {
        windows = {header.slewLowerRise / 100.0, header.inputRise / 100.0, header.slewUpperRise / 100.0};
    } else {
        windows = {1.0 - header.slewUpperFall / 100.0, 1.0 - header.inputFall / 100.0,
                   1.0 - header.slewLowerFall / 100.0};
    }
    if (!(windows.start > 0.0 && windows.start < windows.middle && windows.middle < windows.end && windows.end < 1.0))
        throw Error("receiver capacitance: the header's slew and delay thresholds are out of order");
    return windows;
}

double receiverCapacitance(double charge, bool inputRising, double volts) {
    if (!(volts > 0.0)) throw Error("receiver capacitance: the window's swing must be positive");
    return (inputRising ? -charge : charge) / volts;
}

std::vector<double> receiverLoads(const std::vector<double>& gridLoads, size_t count) {
    if (gridLoads.size() < 2 || count < 2) throw Error("receiver loads: the grid and the count need two or more loads");
    if (!(gridLoads.front() > 0.0)) throw Error("receiver loads: the grid's loads must be positive");
    std::vector<double> loads = {0.0};
    if (count >= gridLoads.size()) {
        loads.insert(loads.end(), gridLoads.begin(), gridLoads.end());
        return loads;
    }
    for (size_t i = 0; i < count; ++i) {
        size_t index = (i * (gridLoads.size() - 1) + (count - 1) / 2) / (count - 1);
        loads.push_back(gridLoads[index]);
    }
    return loads;
}

std::vector<double> openFirst(const std::vector<double>& loads) {
    if (loads.empty() || !(loads.front() > 0.0)) throw Error("receiver loads: the loads must be positive");
    std::vector<double> result = {0.0};
    result.insert(result.end(), loads.begin(), loads.end());
    return result;
}

std::vector<double> everyOther(const std::vector<double>& axis) {
    if (axis.size() < 2) throw Error("every other point: an axis needs two or more points");
    std::vector<double> result;
    for (size_t k = 0; k < axis.size(); k += 2) result.push_back(axis[k]);
    if (result.back() != axis.back()) result.push_back(axis.back());
    return result;
}

InputShape lineShape(double rampTime, double slewLower, double slewUpper) {
    if (!(rampTime > 0.0)) throw Error("input shape: the ramp time must be positive");
    double lastLevel = 0.999;
    if (!(slewLower > 0.0 && slewUpper > slewLower && slewUpper < model::tailLevel))
        throw Error("input shape: the slew thresholds must lie in order below the tail level");

    // Find the first crossing of a level by bisection on a widening bracket
    auto crossing = [&](double level) {
        double low = 0.0, high = rampTime + 0.5;
        while (model::lineRampResponse(rampTime, high) < level) {
            high *= 2.0;
            if (high > 1e3) throw Error("input shape: the line response never reaches " + std::to_string(level));
        }
        for (int iteration = 0; iteration < 200; ++iteration) {
            double middle = 0.5 * (low + high);
            (model::lineRampResponse(rampTime, middle) < level ? low : high) = middle;
        }
        return 0.5 * (low + high);
    };
    double lower = crossing(slewLower);
    double upper = crossing(slewUpper);
    double settled = crossing(lastLevel);
    double unit = upper - lower;

    // Sample densely where the edge moves and hold the last level's time as the end
    InputShape shape;
    shape.tail = model::inputTail(lower, upper, crossing(model::tailLevel));
    const int samples = 64;
    for (int k = 0; k <= samples; ++k) {
        double fraction = static_cast<double>(k) / samples;
        double t = settled * fraction * fraction;
        shape.times.push_back(t / unit);
        shape.values.push_back(k == samples ? 1.0 : model::lineRampResponse(rampTime, t));
    }
    shape.span = settled / unit;
    return shape;
}

double shapeCrossing(const InputShape& shape, double level) {
    if (shape.times.size() < 2 || shape.times.size() != shape.values.size())
        throw Error("input shape: it needs two or more samples of time and value");
    if (!(level > shape.values.front()) || !(level < shape.values.back()))
        throw Error("input shape: level " + std::to_string(level) + " lies outside the shape's swing");
    for (size_t k = 1; k < shape.values.size(); ++k)
        if (shape.values[k] >= level) {
            double before = shape.values[k - 1];
            return shape.times[k - 1] + (shape.times[k] - shape.times[k - 1]) * (level - before) /
                                            (shape.values[k] - before);
        }
    throw Error("input shape: level " + std::to_string(level) + " is never reached");
}

std::vector<double> switchWave(double slew, double share, double vdd, bool inputRising, const InputShape* shape) {
    if (!(slew > 0.0) || !(share > 0.0)) throw Error("switching input: slew and ramp share must be positive");
    double from = inputRising ? 0.0 : vdd;
    double to = inputRising ? vdd : 0.0;
    std::vector<double> wave = {0.0, from};
    if (shape) {
        for (size_t k = 0; k < shape->times.size(); ++k) {
            double value = inputRising ? shape->values[k] : 1.0 - shape->values[k];
            wave.push_back(startTime + slew * shape->times[k]);
            wave.push_back(vdd * value);
        }
    } else {
        wave.insert(wave.end(), {startTime, from, startTime + slew / share, to});
    }
    return wave;
}

bool outputRises(const kit::Cell& cell, const kit::Arc& arc, bool inputRising) {
    std::map<std::string, int> state = arc.sideState;
    state[arc.relatedPin] = inputRising ? 1 : 0;
    bool rising = kit::evaluate(cell, state) != 0;
    state[arc.relatedPin] = inputRising ? 0 : 1;
    if ((kit::evaluate(cell, state) != 0) == rising)
        throw Error(cell.name + ": " + arc.relatedPin + " does not switch " + arc.pin + " with its side state");
    return rising;
}

std::vector<DeckPoint> edgePoints(const kit::Arc& arc, bool inputRising,
                                  const std::vector<std::pair<double, double>>& points, const InputShape* shape) {
    std::vector<DeckPoint> result;
    for (const auto& [slew, load] : points) result.push_back({&arc, inputRising, slew, load, shape});
    return result;
}

Window deckWindow(const Bench& bench, const DeckPoint& point, double maxCapacitance, double slewLimit, bool fineInput,
                  bool windowsOnly) {
    double share = rampShare(bench.header, point.inputRising);
    Window window = pointWindow(point.slew, point.load, maxCapacitance, slewLimit, share);
    if (fineInput) window.maxStep = std::min(window.maxStep, inputStep(point.slew / share));

    // Run a shaped input until it has settled; its breakpoints set the time points along the edge. A run for the
    // receiver windows alone stops just past them, because a heavy output would settle long after at the input's
    // fine step.
    if (point.shape) window.stop += point.shape->span * point.slew;
    if (windowsOnly) {
        double end = receiverWindows(bench.header, point.inputRising).end;
        double crossing = point.shape ? point.slew * shapeCrossing(*point.shape, end) : end * point.slew / share;
        window.stop = startTime + crossing + 20.0 * window.maxStep;
    }
    return window;
}

namespace {

// PWL of every input of the cell at one point, in the cell's input order: the switching pin's wave and each side
// pin's level from time zero
std::vector<std::pair<std::string, std::vector<double>>> inputWaves(const Bench& bench, const kit::Arc& arc,
                                                                    const std::vector<double>& switching) {
    const kit::Cell& cell = *bench.cell;
    std::vector<std::pair<std::string, std::vector<double>>> waves;
    for (const auto& pin : cell.inputs) {
        if (pin == arc.relatedPin) {
            waves.push_back({pin, switching});
            continue;
        }
        auto side = arc.sideState.find(pin);
        if (side == arc.sideState.end())
            throw Error(cell.name + ": arc " + arc.relatedPin + " has no side state for " + pin);
        waves.push_back({pin, {0.0, side->second ? bench.vdd : 0.0}});
    }
    return waves;
}

std::string sourceName(const std::string& pin) { return "vin_" + node(pin); }

// Source lines of the circuit, one sample a line where a wave is long
std::string sourceLines(const std::vector<std::pair<std::string, std::vector<double>>>& waves) {
    std::ostringstream lines;
    for (const auto& [pin, wave] : waves) {
        lines << "Vin_" << node(pin) << " " << node(pin) << " 0 PWL(";
        for (size_t k = 0; k < wave.size(); k += 2) {
            if (wave.size() > 8 && k > 0) lines << "\n+";
            lines << (k > 0 ? " " : "") << spice::exact(wave[k]) << " " << spice::exact(wave[k + 1]);
        }
        lines << ")\n";
    }
    return lines.str();
}

// Commands that set every input of one point
std::string alterLines(const std::vector<std::pair<std::string, std::vector<double>>>& waves) {
    std::ostringstream lines;
    for (const auto& [pin, wave] : waves) {
        lines << "alter @" << sourceName(pin) << "[pwl] = [";
        for (double value : wave) lines << " " << spice::exact(value);
        lines << " ]\n";
    }
    return lines.str();
}

std::string pointLabel(const DeckPoint& point) {
    if (!point.arc) throw Error("cell deck: a point has no arc");
    return point.arc->relatedPin + " " + edgeWord(point.inputRising);
}

// Title of a deck: its arcs and edges in order of first use
std::string arcList(const kit::Cell& cell, const std::vector<std::string>& labels) {
    std::vector<std::string> seen;
    for (const auto& label : labels)
        if (std::find(seen.begin(), seen.end(), label) == seen.end()) seen.push_back(label);
    std::string text;
    for (const auto& label : seen) text += (text.empty() ? "" : ", ") + label;
    return text + " to " + cell.output;
}

std::string fillArcs(const Bench& bench, const std::vector<DeckPoint>& points, const std::vector<std::string>& labels,
                     const std::string& sources, const std::string& commands) {
    const kit::Cell& cell = *bench.cell;
    std::map<std::string, std::string> fields = {
        {"cell", cell.name},
        {"arcs", arcList(cell, labels)},
        {"header", bench.modelLines.empty() ? kit::modelHeader(*bench.corner) : bench.modelLines},
        {"subckt", bench.subcircuit.text},
        {"load", spice::exact(points.front().load)},
        {"sources", sources},
        {"connections", connections(cell, bench.subcircuit)},
        {"output", node(cell.output)},
        {"points", commands},
    };
    return spice::fillTemplate(spice::loadTemplate("char_arcs"), fields, "char_arcs");
}

// The block of a point in a deck's log, checked against the arc and edge the deck gave it
const Record& pointRecord(const std::map<int, Record>& blocks, const std::vector<std::string>& labels, size_t k,
                          const std::string& deckPath) {
    auto found = blocks.find(static_cast<int>(k));
    std::string name = "point " + std::to_string(k) + " (" + labels[k] + ")";
    if (found == blocks.end()) throw Error(deckPath + ": " + name + " has no results");
    if (found->second.label != labels[k])
        throw Error(deckPath + ": " + name + " echoes '" + found->second.label + "'");
    return found->second;
}

void refuseStrays(const std::map<int, Record>& blocks, size_t count, const std::string& deckPath) {
    for (const auto& [index, block] : blocks)
        if (index < 0 || static_cast<size_t>(index) >= count)
            throw Error(deckPath + ": point " + std::to_string(index) + " is not in the deck");
}

}  // namespace

CellDeck cellDeck(const Bench& bench, const std::vector<DeckPoint>& points, double maxCapacitance, double slewLimit,
                  bool fineInput, bool windowsOnly) {
    if (points.empty()) throw Error(bench.cell->name + ": a deck needs one or more points");
    const kit::Cell& cell = *bench.cell;
    double vdd = bench.vdd;

    // Measure each point with its load and inputs set by alter, since a reset would read the model library again.
    // Each point's plot is destroyed once measured, because every plot kept makes the later runs slower.
    CellDeck deck;
    std::string sources;
    std::ostringstream commands;
    for (size_t k = 0; k < points.size(); ++k) {
        const DeckPoint& point = points[k];
        std::string label = pointLabel(point);
        const kit::Arc& arc = *point.arc;
        bool outputRising = outputRises(cell, arc, point.inputRising);
        double share = rampShare(bench.header, point.inputRising);
        double inputThreshold = (point.inputRising ? bench.header.inputRise : bench.header.inputFall) / 100.0 * vdd;
        ReceiverWindows windows = receiverWindows(bench.header, point.inputRising);
        Window window = deckWindow(bench, point, maxCapacitance, slewLimit, fineInput, windowsOnly);
        auto windowTime = [&](double level) {
            return startTime + (point.shape ? point.slew * shapeCrossing(*point.shape, level)
                                            : level * point.slew / share);
        };
        auto waves = inputWaves(bench, arc, switchWave(point.slew, share, vdd, point.inputRising, point.shape));
        if (k == 0) sources = sourceLines(waves);
        std::string input = sourceName(arc.relatedPin);
        deck.labels.push_back(label);
        deck.levels.push_back(measuredLevels(bench.header, outputRising));
        deck.outputRising.push_back(outputRising);
        deck.stops.push_back(window.stop);

        commands << "echo \"POINT " << k << " " << label << "\"\n"
                 << "alter cload = " << spice::exact(point.load) << "\n"
                 << alterLines(waves)
                 << "tran " << spice::number(window.maxStep) << " " << spice::number(window.stop) << " 0 "
                 << spice::number(window.maxStep) << "\n";
        if (!windowsOnly) {
            commands << "meas tran tin when v(" << node(arc.relatedPin) << ")=" << spice::number(inputThreshold)
                     << " " << (point.inputRising ? "rise" : "fall") << "=1\n";
            const std::vector<double>& levels = deck.levels.back();
            for (size_t l = 0; l < levels.size(); ++l) {
                double volts = (outputRising ? levels[l] : 1.0 - levels[l]) * vdd;
                commands << "meas tran c" << l << " when v(" << node(cell.output) << ")=" << spice::number(volts)
                         << " " << (outputRising ? "rise" : "fall") << "=1\n";
            }
            commands << "meas tran qsupply integ i(vsupply) from=0 to=" << spice::number(window.stop) << "\n"
                     << "meas tran qinput integ i(" << input << ") from=0 to=" << spice::number(window.stop)
                     << "\n";
        }

        // Split the input charge between the slew thresholds at the delay threshold, where the input crosses them
        commands << "meas tran qfirst integ i(" << input << ") from=" << spice::number(windowTime(windows.start))
                 << " to=" << spice::number(windowTime(windows.middle)) << "\n"
                 << "meas tran qsecond integ i(" << input << ") from=" << spice::number(windowTime(windows.middle))
                 << " to=" << spice::number(windowTime(windows.end)) << "\n"
                 << "destroy all\n";
    }
    deck.text = fillArcs(bench, points, deck.labels, sources, commands.str());
    return deck;
}

std::vector<PointResult> readCellDeck(const CellDeck& deck, const std::string& log, const std::string& deckPath,
                                      bool windowsOnly) {
    auto blocks = pointRecords(log, "POINT", deckPath);
    refuseStrays(blocks, deck.labels.size(), deckPath);
    std::vector<PointResult> results;
    for (size_t k = 0; k < deck.labels.size(); ++k) {
        const Record& record = pointRecord(blocks, deck.labels, k, deckPath);
        std::string where = deckPath + " point " + std::to_string(k) + " (" + deck.labels[k] + ")";
        PointResult point;
        if (!windowsOnly) {
            point.inputTime = need(record.values, "tin", where);
            for (size_t l = 0; l < deck.levels[k].size(); ++l)
                point.crossings.push_back(need(record.values, "c" + std::to_string(l), where));
            point.supplyCharge = need(record.values, "qsupply", where);
            point.inputCharge = need(record.values, "qinput", where);
        }
        point.firstCharge = need(record.values, "qfirst", where);
        point.secondCharge = need(record.values, "qsecond", where);
        point.stop = deck.stops[k];
        results.push_back(point);
    }
    return results;
}

std::vector<PointResult> simulateCell(const Bench& bench, const std::vector<DeckPoint>& points, double maxCapacitance,
                                      double slewLimit, const std::string& folder, const std::string& deckName,
                                      bool fineInput, bool windowsOnly) {
    CellDeck deck = cellDeck(bench, points, maxCapacitance, slewLimit, fineInput, windowsOnly);
    spice::RunOutput output = spice::run(folder, deckName, deck.text);
    return readCellDeck(deck, output.log, output.deckPath, windowsOnly);
}

std::vector<PointResult> simulateEdge(const Bench& bench, const kit::Arc& arc, bool inputRising,
                                      const std::vector<std::pair<double, double>>& points, double maxCapacitance,
                                      double slewLimit, const std::string& folder, const std::string& deckName,
                                      bool fineInput, const InputShape* shape, bool windowsOnly) {
    return simulateCell(bench, edgePoints(arc, inputRising, points, shape), maxCapacitance, slewLimit, folder,
                        deckName, fineInput, windowsOnly);
}

CellDeck heldDeck(const Bench& bench, const std::vector<DeckPoint>& points, double maxCapacitance, double slewLimit,
                  const HeldStart& held) {
    if (points.empty()) throw Error(bench.cell->name + ": a held-start deck needs one or more points");
    if (held.times.size() != points.size())
        throw Error(bench.cell->name + ": a held-start deck needs one list of sample times per point");
    if (!(held.share > 0.0 && held.share < 0.5))
        throw Error(bench.cell->name + ": a held start must lie between 0 and half the swing short of the rail");
    const kit::Cell& cell = *bench.cell;
    double vdd = bench.vdd;

    // Start each input ramp at its first slew threshold, where the cell begins to switch, so that the output is
    // released there
    auto heldWave = [&](const DeckPoint& point) {
        double first = receiverWindows(bench.header, point.inputRising).start;
        double ramp = point.slew / rampShare(bench.header, point.inputRising);
        double from = point.inputRising ? first : 1.0 - first;
        double to = point.inputRising ? 1.0 : 0.0;
        return std::vector<double>{0.0, from * vdd, ramp * (1.0 - first), to * vdd};
    };

    // Sample each point's output at its own times
    CellDeck deck;
    std::string sources;
    std::ostringstream commands;
    for (size_t k = 0; k < points.size(); ++k) {
        const DeckPoint& point = points[k];
        std::string label = pointLabel(point);
        const kit::Arc& arc = *point.arc;
        bool outputRising = outputRises(cell, arc, point.inputRising);
        if (k > 0 && outputRising != deck.outputRising.front())
            throw Error(cell.name + ": a held-start deck holds one output edge, and " + label + " gives the other");
        double inputThreshold = (point.inputRising ? bench.header.inputRise : bench.header.inputFall) / 100.0 * vdd;
        Window window =
            pointWindow(point.slew, point.load, maxCapacitance, slewLimit, rampShare(bench.header, point.inputRising));
        for (double t : held.times[k])
            if (!std::isfinite(t) || !(t < window.stop))
                throw Error(cell.name + ": a held-start sample time lies past its point's run");
        auto waves = inputWaves(bench, arc, heldWave(point));
        if (k == 0) sources = sourceLines(waves);
        deck.labels.push_back(label);
        deck.outputRising.push_back(outputRising);
        deck.stops.push_back(window.stop);

        commands << "echo \"POINT " << k << " " << label << "\"\n"
                 << "alter cload = " << spice::exact(point.load) << "\n"
                 << alterLines(waves)
                 << "tran " << spice::number(window.maxStep) << " " << spice::number(window.stop) << " 0 "
                 << spice::number(window.maxStep) << "\n"
                 << "meas tran tin when v(" << node(arc.relatedPin) << ")=" << spice::number(inputThreshold) << " "
                 << (point.inputRising ? "rise" : "fall") << "=1\n";
        for (size_t l = 0; l < held.times[k].size(); ++l)
            if (held.times[k][l] > 0.0)
                commands << "meas tran s" << l << " find v(" << node(cell.output) << ") at="
                         << spice::exact(held.times[k][l]) << "\n";
        commands << "destroy all\n";
    }

    // Start the output short of the rail it leaves
    double start = deck.outputRising.front() ? held.share : 1.0 - held.share;
    sources += ".ic v(" + node(cell.output) + ")=" + spice::exact(start * vdd) + "\n";
    deck.text = fillArcs(bench, points, deck.labels, sources, commands.str());
    return deck;
}

std::vector<HeldResult> readHeldDeck(const Bench& bench, const CellDeck& deck, const HeldStart& held,
                                     const std::string& log, const std::string& deckPath) {
    if (held.times.size() != deck.labels.size())
        throw Error(deckPath + ": one list of sample times per point is needed");
    auto blocks = pointRecords(log, "POINT", deckPath);
    refuseStrays(blocks, deck.labels.size(), deckPath);

    // Read every point back as shares of the swing
    std::vector<HeldResult> results;
    for (size_t k = 0; k < deck.labels.size(); ++k) {
        const Record& record = pointRecord(blocks, deck.labels, k, deckPath);
        std::string where = deckPath + " point " + std::to_string(k) + " (" + deck.labels[k] + ")";
        HeldResult point;
        point.inputTime = need(record.values, "tin", where);

        // Take a sample before the release as the held start itself
        for (size_t l = 0; l < held.times[k].size(); ++l) {
            if (!(held.times[k][l] > 0.0)) {
                point.values.push_back(held.share);
                continue;
            }
            double volts = need(record.values, "s" + std::to_string(l), where);
            point.values.push_back(deck.outputRising[k] ? volts / bench.vdd : 1.0 - volts / bench.vdd);
        }
        results.push_back(point);
    }
    return results;
}

std::vector<HeldResult> simulateHeld(const Bench& bench, const std::vector<DeckPoint>& points, double maxCapacitance,
                                     double slewLimit, const HeldStart& held, const std::string& folder,
                                     const std::string& deckName) {
    CellDeck deck = heldDeck(bench, points, maxCapacitance, slewLimit, held);
    spice::RunOutput output = spice::run(folder, deckName, deck.text);
    return readHeldDeck(bench, deck, held, output.log, output.deckPath);
}

namespace {

// Results of one arc and input edge, keyed by (slew, load)
struct EdgeRun {
    const kit::Arc* arc = nullptr;
    bool inputRising = true;
    bool outputRising = true;
    std::vector<double> slews;
    std::vector<double> loads;
    std::map<std::pair<double, double>, PointResult> points;
    std::map<std::pair<double, double>, PointResult> shapedPoints;  // under the shaped input
    std::vector<double> shapedSlews;
    std::vector<double> shapedLoads;
    InputShape shape;
    std::map<std::pair<double, double>, HeldResult> heldPoints;  // from a start short of the rail
    std::vector<double> startSlews;
    std::vector<double> startLoads;
    double startShare = 0.0;
    std::string label;
    std::set<std::string> cleared;   // intervals that a simulated midpoint showed to be inside the bound
};

// Key of a predicted miss by its axis values, so it survives added breakpoints
std::string missKey(const std::string& table, const Miss& miss, const std::vector<double>& slews,
                    const std::vector<double>& loads) {
    std::ostringstream key;
    key.precision(12);
    key << table << " " << miss.axis << " ";
    if (miss.axis == 0) key << slews[miss.interval] << " " << slews[miss.interval + 1] << " " << loads[miss.row];
    else if (miss.axis == 1) key << loads[miss.interval] << " " << loads[miss.interval + 1] << " " << slews[miss.row];
    else
        key << slews[miss.interval] << " " << slews[miss.interval + 1] << " " << loads[miss.row] << " "
            << loads[miss.row + 1];
    return key.str();
}

struct CellRun {
    Bench bench;
    CellModel model;
    std::vector<EdgeRun> edges;
    std::string folder;
    size_t transistors = 0;
};

double delayOf(const Bench& bench, const EdgeRun& edge, const PointResult& point) {
    auto levels = measuredLevels(bench.header, edge.outputRising);
    double pct = edge.outputRising ? bench.header.outputRise : bench.header.outputFall;
    double share = edge.outputRising ? pct / 100.0 : 1.0 - pct / 100.0;
    return point.crossings[levelIndex(levels, share)] - point.inputTime;
}

double transitionOf(const Bench& bench, const EdgeRun& edge, const PointResult& point, const std::string& deck) {
    auto levels = measuredLevels(bench.header, edge.outputRising);
    const auto& header = bench.header;
    double first = edge.outputRising ? header.slewLowerRise / 100.0 : 1.0 - header.slewUpperFall / 100.0;
    double second = edge.outputRising ? header.slewUpperRise / 100.0 : 1.0 - header.slewLowerFall / 100.0;
    double value = (point.crossings[levelIndex(levels, second)] - point.crossings[levelIndex(levels, first)]) /
                   header.slewDerate;
    if (!(value > 0.0)) throw Error(deck + ": output slew is not positive");
    return value;
}

Grid tableOf(const EdgeRun& edge, const std::function<double(const PointResult&)>& value) {
    Grid grid(edge.slews.size(), std::vector<double>(edge.loads.size()));
    for (size_t i = 0; i < edge.slews.size(); ++i)
        for (size_t j = 0; j < edge.loads.size(); ++j) {
            auto found = edge.points.find({edge.slews[i], edge.loads[j]});
            if (found == edge.points.end()) throw Error(edge.label + ": a grid point was never simulated");
            grid[i][j] = value(found->second);
        }
    return grid;
}

// Points of an edge's grid that are not yet known
std::vector<DeckPoint> missingPoints(const EdgeRun& edge) {
    std::vector<DeckPoint> missing;
    for (double slew : edge.slews)
        for (double load : edge.loads)
            if (!edge.points.count({slew, load})) missing.push_back({edge.arc, edge.inputRising, slew, load, nullptr});
    return missing;
}

// Leakage states and the load limit of one cell, in one ngspice process
void runCellDeck(CellRun& cell, const Options& options, Progress& progress) {
    const kit::Cell& info = *cell.bench.cell;
    const kit::Arc& arc = info.arcs.front();
    double vdd = cell.bench.vdd;
    double ramp = options.slewLast / rampShare(cell.bench.header, true);

    // PWL of an input that steps from one level to another, holds it for half, and steps back
    auto pulseWave = [&](double first, double second, double half) {
        double times[] = {0.0, startTime, startTime + ramp, startTime + ramp + half, startTime + 2 * ramp + half};
        double levels[] = {first, first, second, second, first};
        std::string text;
        for (int k = 0; k < 5; ++k) text += (k ? " " : "") + spice::exact(times[k]) + " " + spice::exact(levels[k]);
        return text;
    };

    // Hold every input low
    std::ostringstream sources;
    for (const auto& pin : info.inputs)
        sources << "Vin_" << node(pin) << " " << node(pin) << " 0 PWL(" << pulseWave(0.0, 0.0, 1e-9) << ")\n";

    // Find leakage at each input state
    std::ostringstream leakage;
    unsigned states = 1u << info.inputs.size();
    for (unsigned bits = 0; bits < states; ++bits) {
        auto state = inputState(info, bits);
        leakage << "echo \"STATE " << bits << " 0\"\n";
        for (const auto& [pin, level] : state)
            leakage << "alter @vin_" << node(pin) << "[pwl] = [ " << pulseWave(level * vdd, level * vdd, 1e-9)
                    << " ]\n";
        leakage << "op\nlet leak = -i(vsupply)\nprint leak\n";
    }

    // Hold the first arc's side inputs
    std::ostringstream sides;
    for (const auto& pin : info.inputs) {
        if (pin == arc.relatedPin) continue;
        double level = arc.sideState.at(pin) * vdd;
        sides << "alter @vin_" << node(pin) << "[pwl] = [ " << pulseWave(level, level, 1e-9) << " ]\n";
    }

    double lowLoad = 5e-15;
    double highLoad = 2.56e-12;
    const int steps = 8;
    std::map<std::string, std::string> fields = {
        {"cell", info.name},
        {"header", kit::modelHeader(*cell.bench.corner)},
        {"subckt", cell.bench.subcircuit.text},
        {"load", spice::number(lowLoad)},
        {"ramp", spice::number(ramp)},
        {"tstart", spice::number(startTime)},
        {"sources", sources.str()},
        {"connections", connections(info, cell.bench.subcircuit)},
        {"output", node(info.output)},
        {"leakage", leakage.str()},
        {"limit", spice::number(options.slewLimit)},
        {"sides", sides.str()},
        {"switch", "vin_" + node(arc.relatedPin)},
        {"pulse", pulseWave(0.0, vdd, 0.0)},
        {"low_log", spice::number(std::log(lowLoad))},
        {"high_log", spice::number(std::log(highLoad))},
        {"steps", std::to_string(steps)},
        {"half_base", spice::number(ramp + 1e-9)},
        {"half_per_farad", spice::number(1e5)},
        {"steps_per_run", "4000"},
        {"low_volts", spice::number(cell.bench.header.slewLowerRise / 100.0 * vdd)},
        {"high_volts", spice::number(cell.bench.header.slewUpperRise / 100.0 * vdd)},
    };
    auto started = std::chrono::steady_clock::now();
    std::string deck = spice::fillTemplate(spice::loadTemplate("char_cell"), fields, "char_cell");
    spice::RunOutput output = spice::run(cell.folder + "/cell", "char_cell", deck);

    // Read leakage per state
    auto blocks = pointRecords(output.log, "STATE", output.deckPath);
    for (unsigned bits = 0; bits < states; ++bits) {
        auto found = blocks.find(static_cast<int>(bits));
        if (found == blocks.end()) throw Error(output.deckPath + ": no leakage for state " + std::to_string(bits));
        LeakageState entry;
        entry.inputs = inputState(info, bits);
        entry.power = need(found->second.values, "leak", output.deckPath) * vdd;
        if (!(entry.power > 0.0)) throw Error(output.deckPath + ": leakage of state " + std::to_string(bits) + " is not positive");
        cell.model.leakage.push_back(entry);
    }

    // Take the lower end of the last bracket as the limit
    auto brackets = spice::records(output, "BRACKET");
    auto limits = spice::records(output, "LIMIT");
    if (brackets.size() != 1 || brackets[0].size() != 2 || limits.size() != static_cast<size_t>(steps))
        throw Error(output.deckPath + ": the load bisection did not finish");
    double lowEnd = std::stod(brackets[0][0]);
    double highEnd = std::stod(brackets[0][1]);
    if (!(lowEnd > lowLoad * 1.001) || !(highEnd < highLoad * 0.999))
        throw Error(output.deckPath + ": output slew of " + spice::number(options.slewLimit) +
                    " s lies outside the bisection's loads");
    cell.model.maxCapacitance = lowEnd;
    cell.model.maxTransition = options.slewLimit;

    std::ostringstream line;
    line << "char: " << info.name << " max_capacitance " << fixed(lowEnd * 1e15, 1) << " fF ("
         << fixed(highEnd * 1e15, 1) << " fF over " << options.slewLimit * 1e9 << " ns), " << states
         << " leakage states, " << steps << " bisection runs, " << fixed(seconds(started), 1) << " s";
    progress.note(line.str());
}

std::string nsText(double value) { return fixed(value * 1e9, 4); }

std::string pfText(double value) { return fixed(value * 1e12, 5); }

// Count a deck's points while it runs; the last run's log is removed first, so its lines are not counted
std::string watchDeck(Progress& progress, const std::string& folder, const std::string& deck, const std::string& tag,
                      bool marksStart) {
    std::string log = folder + "/" + deck + ".log";
    std::error_code code;
    std::filesystem::remove(log, code);
    progress.watch(log, tag, marksStart);
    return log;
}

// A predicted miss of a round and the midpoint that tests it
struct Candidate {
    Miss miss;
    std::string table;
    double slew = 0.0;
    double load = 0.0;
};

// Up to confirmPerTable predicted misses of each table of an edge that no earlier round cleared
std::vector<Candidate> roundCandidates(const CellRun& cell, const EdgeRun& edge, const Options& options) {
    const Bench& bench = cell.bench;
    Grid delay = tableOf(edge, [&](const PointResult& p) { return delayOf(bench, edge, p); });
    Grid transition =
        tableOf(edge, [&](const PointResult& p) { return transitionOf(bench, edge, p, edge.label); });
    std::vector<Candidate> candidates;
    for (const auto& [name, grid] : {std::pair<std::string, const Grid*>{"delay", &delay}, {"transition", &transition}}) {
        auto misses = predictMisses(edge.slews, edge.loads, *grid, options.missShare, options.missFloor);
        size_t taken = 0;
        for (size_t k = 0; k < misses.size() && taken < options.confirmPerTable; ++k) {
            const Miss& miss = misses[k];
            if (edge.cleared.count(missKey(name, miss, edge.slews, edge.loads))) continue;
            ++taken;
            Candidate candidate{miss, name, 0.0, 0.0};
            if (miss.axis == 0) {
                candidate.slew = 0.5 * (edge.slews[miss.interval] + edge.slews[miss.interval + 1]);
                candidate.load = edge.loads[miss.row];
            } else if (miss.axis == 1) {
                candidate.slew = edge.slews[miss.row];
                candidate.load = 0.5 * (edge.loads[miss.interval] + edge.loads[miss.interval + 1]);
            } else {
                candidate.slew = 0.5 * (edge.slews[miss.interval] + edge.slews[miss.interval + 1]);
                candidate.load = 0.5 * (edge.loads[miss.row] + edge.loads[miss.row + 1]);
            }
            candidates.push_back(candidate);
        }
    }
    return candidates;
}

// Distinct midpoints of an edge's candidates, in candidate order
std::vector<DeckPoint> midpointsOf(const EdgeRun& edge, const std::vector<Candidate>& candidates) {
    std::vector<DeckPoint> midpoints;
    for (const auto& candidate : candidates) {
        bool known = false;
        for (const auto& point : midpoints) known = known || (point.slew == candidate.slew && point.load == candidate.load);
        if (!known) midpoints.push_back({edge.arc, edge.inputRising, candidate.slew, candidate.load, nullptr});
    }
    return midpoints;
}

// Confirm an edge's candidates against bilinear interpolation at their simulated midpoints, and grow its axes where
// a miss is confirmed
void confirmCandidates(const CellRun& cell, EdgeRun& edge, const std::vector<Candidate>& candidates,
                       const std::map<std::pair<double, double>, PointResult>& simulated, int round,
                       const Options& options, std::ostream& log) {
    const Bench& bench = cell.bench;
    Grid delay = tableOf(edge, [&](const PointResult& p) { return delayOf(bench, edge, p); });
    Grid transition =
        tableOf(edge, [&](const PointResult& p) { return transitionOf(bench, edge, p, edge.label); });
    std::vector<double> newSlews;
    std::vector<double> newLoads;
    for (const auto& candidate : candidates) {
        const PointResult& point = simulated.at({candidate.slew, candidate.load});
        bool isDelay = candidate.table == "delay";
        double actual = isDelay ? delayOf(bench, edge, point) : transitionOf(bench, edge, point, edge.label);
        double interpolated =
            bilinear(edge.slews, edge.loads, isDelay ? delay : transition, candidate.slew, candidate.load);
        double allowed = allowedError(actual, options.missShare, options.missFloor);
        bool confirmed = std::fabs(actual - interpolated) > allowed;
        log << "char: " << cell.model.name << " " << edge.label << " round " << round << " " << candidate.table
            << " at slew " << nsText(candidate.slew) << " ns, load " << pfText(candidate.load) << " pF: predicted "
            << fixed(candidate.miss.predicted * 1e12, 2) << " ps, simulated " << fixed((actual - interpolated) * 1e12, 2)
            << " ps against " << fixed(allowed * 1e12, 2) << " ps" << (confirmed ? ", breakpoint added" : "") << "\n";
        if (!confirmed) {
            edge.cleared.insert(missKey(candidate.table, candidate.miss, edge.slews, edge.loads));
            continue;
        }

        // Split the axis that carries the larger part, and both when the smaller part is large too
        const Miss& miss = candidate.miss;
        double slewPart = miss.slewPart;
        double loadPart = miss.predicted - miss.slewPart;
        bool splitSlew = miss.axis == 0 || (miss.axis == 2 && (slewPart >= loadPart || slewPart > 0.5 * miss.tolerance));
        bool splitLoad = miss.axis == 1 || (miss.axis == 2 && (loadPart > slewPart || loadPart > 0.5 * miss.tolerance));
        if (splitSlew && std::find(newSlews.begin(), newSlews.end(), candidate.slew) == newSlews.end())
            newSlews.push_back(candidate.slew);
        if (splitLoad && std::find(newLoads.begin(), newLoads.end(), candidate.load) == newLoads.end())
            newLoads.push_back(candidate.load);
    }

    // Grow the axes and keep the midpoints that now lie on the grid
    for (double slew : newSlews) insertBreakpoint(edge.slews, slew);
    for (double load : newLoads) insertBreakpoint(edge.loads, load);
    for (const auto& [point, result] : simulated)
        if (std::find(edge.slews.begin(), edge.slews.end(), point.first) != edge.slews.end() &&
            std::find(edge.loads.begin(), edge.loads.end(), point.second) != edge.loads.end())
            edge.points[point] = result;
}

// Estimated seconds of one core to simulate points of a cell's deck
double deckSeconds(const CellRun& cell, const std::vector<DeckPoint>& points, bool fineInput, bool windowsOnly) {
    double steps = 0.0;
    for (const auto& point : points) {
        Window window =
            deckWindow(cell.bench, point, cell.model.maxCapacitance, cell.model.maxTransition, fineInput, windowsOnly);
        steps += window.stop / window.maxStep;
    }
    return steps * stepSeconds(cell.transistors);
}

// Labels of the edges a process runs, for its log line
std::string edgeLabels(const std::vector<const EdgeRun*>& edges) {
    std::string text;
    for (const EdgeRun* edge : edges) text += (text.empty() ? "" : ", ") + edge->label;
    return text;
}

// Assemble the tables of an edge
EdgeTables tablesOf(const CellRun& cell, const EdgeRun& edge, double vdd) {
    const Bench& bench = cell.bench;
    EdgeTables tables;
    tables.relatedPin = edge.arc->relatedPin;
    tables.pin = edge.arc->pin;
    tables.inputRising = edge.inputRising;
    tables.outputRising = edge.outputRising;
    tables.slews = edge.slews;
    tables.loads = edge.loads;
    tables.delay = tableOf(edge, [&](const PointResult& p) { return delayOf(bench, edge, p); });
    tables.transition = tableOf(edge, [&](const PointResult& p) { return transitionOf(bench, edge, p, edge.label); });
    tables.inputCharge = tableOf(edge, [&](const PointResult& p) { return p.inputCharge; });

    // Subtract leakage, and the load's C V^2 where the supply charges it, from the supply energy
    std::map<std::string, int> before = edge.arc->sideState;
    std::map<std::string, int> after = edge.arc->sideState;
    before[edge.arc->relatedPin] = edge.inputRising ? 0 : 1;
    after[edge.arc->relatedPin] = edge.inputRising ? 1 : 0;
    auto fullState = [&](std::map<std::string, int> state) {
        for (const auto& pin : bench.cell->inputs)
            if (!state.count(pin)) throw Error(cell.model.name + ": arc state misses input " + pin);
        return state;
    };
    double leakBefore = leakageOf(cell.model, fullState(before));
    double leakAfter = leakageOf(cell.model, fullState(after));
    tables.energy.assign(edge.slews.size(), std::vector<double>(edge.loads.size()));
    for (size_t i = 0; i < edge.slews.size(); ++i)
        for (size_t j = 0; j < edge.loads.size(); ++j) {
            const PointResult& p = edge.points.at({edge.slews[i], edge.loads[j]});
            double supply = -p.supplyCharge * vdd;
            double leak = leakBefore * p.inputTime + leakAfter * (p.stop - p.inputTime);
            double load = edge.outputRising ? edge.loads[j] * vdd * vdd : 0.0;
            tables.energy[i][j] = supply - leak - load;
        }

    // Keep crossing times at the lumped.json levels
    auto levels = measuredLevels(bench.header, edge.outputRising);
    tables.crossings.assign(edge.slews.size(), std::vector<std::vector<double>>(edge.loads.size()));
    for (size_t i = 0; i < edge.slews.size(); ++i)
        for (size_t j = 0; j < edge.loads.size(); ++j) {
            const PointResult& p = edge.points.at({edge.slews[i], edge.loads[j]});
            for (double level : waveformLevels())
                tables.crossings[i][j].push_back(p.crossings[levelIndex(levels, level)] - p.inputTime);
        }

    // Keep the shaped input's crossings the same way, from its own delay-threshold crossing
    if (!edge.shapedPoints.empty()) {
        tables.shapes = {edge.shape.tail};
        tables.shapedSlews = edge.shapedSlews;
        tables.shapedLoads = edge.shapedLoads;
        tables.shapedCrossings.assign(1, std::vector<std::vector<std::vector<double>>>(
                                             edge.shapedSlews.size(),
                                             std::vector<std::vector<double>>(edge.shapedLoads.size())));
        for (size_t i = 0; i < edge.shapedSlews.size(); ++i)
            for (size_t j = 0; j < edge.shapedLoads.size(); ++j) {
                const PointResult& p = edge.shapedPoints.at({edge.shapedSlews[i], edge.shapedLoads[j]});
                for (double level : waveformLevels())
                    tables.shapedCrossings[0][i][j].push_back(p.crossings[levelIndex(levels, level)] - p.inputTime);
            }
    }

    // Keep the share of the start's deficit left at each rail crossing
    if (!edge.heldPoints.empty()) {
        tables.startShare = edge.startShare;
        tables.startSlews = edge.startSlews;
        tables.startLoads = edge.startLoads;
        tables.persistence.assign(edge.startSlews.size(), std::vector<std::vector<double>>(edge.startLoads.size()));
        for (size_t i = 0; i < edge.startSlews.size(); ++i) {
            for (size_t j = 0; j < edge.startLoads.size(); ++j) {
                const PointResult& rail = edge.points.at({edge.startSlews[i], edge.startLoads[j]});
                const HeldResult& held = edge.heldPoints.at({edge.startSlews[i], edge.startLoads[j]});
                double share = rampShare(cell.bench.header, edge.inputRising);
                double lead = startTime + edge.startSlews[i] / share *
                                              receiverWindows(cell.bench.header, edge.inputRising).start;
                if (std::fabs(held.inputTime + lead - rail.inputTime) > 1e-13)
                    throw Error(edge.label + ": the held start's input crosses its threshold " +
                                spice::number(held.inputTime + lead - rail.inputTime) + " s away from the rail run's");
                if (j == 0) tables.startReleases.push_back(-held.inputTime);
                const std::vector<double>& kept = waveformLevels();
                for (size_t l = 0; l < kept.size(); ++l)
                    tables.persistence[i][j].push_back((held.values[l] - kept[l]) / edge.startShare);
            }
        }
    }
    return tables;
}

}  // namespace

Result characteriseCells(const Options& options, Progress& progress) {
    auto started = std::chrono::steady_clock::now();
    if (options.cells.empty()) throw Error("char: no cells named");
    if (options.out.empty()) throw Error("char: no output folder");
    if (options.jobs < 1) throw Error("char: -j must be at least 1");
    if (options.slewCount < 2 || options.loadCount < 2) throw Error("char: a grid needs two or more points an axis");
    const kit::Corner& corner = kit::corner(options.corner);
    kit::LibertyHeader header = kit::readLibertyHeader(kit::kitLibertyPath(corner));
    std::string runFolder = options.runFolder.empty() ? options.out + "/runs" : options.runFolder;

    // Read netlists and cell sizes
    std::vector<CellRun> cells(options.cells.size());
    for (size_t c = 0; c < options.cells.size(); ++c) {
        CellRun& run = cells[c];
        run.bench.cell = &kit::cell(options.cells[c]);
        run.bench.corner = &corner;
        run.bench.header = header;
        run.bench.vdd = corner.vdd;
        std::string netlist =
            options.netlistFile.empty() ? options.netlistDir + "/" + options.cells[c] + ".spice" : options.netlistFile;
        run.bench.subcircuit = kit::readSubcircuit(netlist, options.cells[c]);
        connections(*run.bench.cell, run.bench.subcircuit);
        run.model.name = options.cells[c];
        run.model.area = kit::readCellSize(kit::cellLefPath(), options.cells[c]).area();
        run.folder = runFolder + "/" + options.cells[c];
        run.transistors = transistorCount(run.bench.subcircuit.text);
    }
    std::ostringstream opening;
    opening << "char: " << cells.size() << (cells.size() == 1 ? " cell" : " cells") << " at corner " << corner.name
            << " (" << corner.vdd << " V, " << corner.temperature << " C), thresholds from " << header.libraryName
            << ", " << options.jobs << (options.jobs == 1 ? " ngspice run" : " ngspice runs") << " at once";
    progress.say(opening.str());

    // Find leakage and load limits
    size_t limitPoints = cells.size() * 8;
    progress.begin("char: limits and leakage", limitPoints, "bisection runs");
    std::vector<std::function<void()>> limitJobs;
    for (auto& cell : cells)
        limitJobs.push_back([&cell, &options, &progress]() {
            std::string log = watchDeck(progress, cell.folder + "/cell", "char_cell", "LIMIT", false);
            runCellDeck(cell, options, progress);
            progress.unwatch(log);
            progress.add(8);
        });
    spice::runAll(limitJobs, options.jobs);
    progress.end("in " + std::to_string(cells.size()) +
                 (cells.size() == 1 ? " ngspice process" : " ngspice processes"));

    // Simulate the base grid of every arc and edge
    std::vector<double> slews = powerAxis(options.slewFirst, options.slewLast, options.slewCount, options.slewPower);
    for (auto& cell : cells) {
        std::vector<double> loads = powerAxis(options.loadFirst, cell.model.maxCapacitance, options.loadCount, options.loadPower);
        for (const auto& arc : cell.bench.cell->arcs)
            for (bool rising : {true, false}) {
                EdgeRun edge;
                edge.arc = &arc;
                edge.inputRising = rising;
                edge.outputRising = arc.inverting ? !rising : rising;
                edge.slews = slews;
                edge.loads = loads;
                edge.label = arc.relatedPin + "_" + edgeWord(rising);
                cell.edges.push_back(edge);
            }
    }
    // Run one step's points, each cell's arcs and edges split over as many processes as keep the slots busy, and
    // hand each edge its results in its points' order
    struct StepRun {
        std::vector<std::vector<EdgeRun*>> edges;                  // [group][unit]
        std::vector<std::vector<std::vector<DeckPoint>>> points;   // [group][unit][point]
        std::vector<std::vector<double>> costs;                    // [group][unit]
        std::vector<CellRun*> cells;                               // [group]
        std::vector<std::string> folders;                          // [group]
        size_t count = 0;
    };
    auto addUnit = [](StepRun& step, size_t group, EdgeRun& edge, std::vector<DeckPoint> points, double cost) {
        if (points.empty()) return;
        step.count += points.size();
        step.edges[group].push_back(&edge);
        step.points[group].push_back(std::move(points));
        step.costs[group].push_back(cost);
    };
    auto cellStep = [&]() {
        StepRun run;
        for (auto& cell : cells) {
            run.cells.push_back(&cell);
            run.folders.push_back(cell.folder);
        }
        run.edges.resize(cells.size());
        run.points.resize(cells.size());
        run.costs.resize(cells.size());
        return run;
    };
    size_t processCount = 0;
    auto runStep = [&](StepRun& step, const std::string& folderName, const std::string& deckName, bool fineInput,
                       bool windowsOnly,
                       const std::function<void(EdgeRun&, const DeckPoint&, const PointResult&)>& keep) {
        auto processes = planProcesses(step.costs, modelLoadSeconds, options.jobs);
        std::vector<std::string> groupFolders;
        for (const auto& folder : step.folders) groupFolders.push_back(folder + "/" + folderName);
        auto folders = processFolders(processes, groupFolders);
        processCount = processes.size();
        std::vector<std::function<void()>> jobs;
        for (size_t k = 0; k < processes.size(); ++k)
            jobs.push_back([&, k]() {
                const Process& process = processes[k];
                CellRun& cell = *step.cells[process.group];
                std::vector<DeckPoint> points;
                std::vector<const EdgeRun*> edges;
                for (size_t unit : process.units) {
                    const auto& own = step.points[process.group][unit];
                    points.insert(points.end(), own.begin(), own.end());
                    edges.push_back(step.edges[process.group][unit]);
                }
                auto begun = std::chrono::steady_clock::now();
                std::string log = watchDeck(progress, folders[k], deckName, "POINT", true);
                auto results = simulateCell(cell.bench, points, cell.model.maxCapacitance, cell.model.maxTransition,
                                            folders[k], deckName, fineInput, windowsOnly);
                progress.unwatch(log);
                size_t index = 0;
                for (size_t unit : process.units) {
                    EdgeRun& edge = *step.edges[process.group][unit];
                    for (const auto& point : step.points[process.group][unit]) keep(edge, point, results[index++]);
                }
                progress.add(points.size());
                progress.note("char: " + cell.model.name + " " + deckName + " of " + edgeLabels(edges) + ", " +
                              std::to_string(points.size()) + " points, " + fixed(seconds(begun), 1) + " s");
            });
        spice::runAll(jobs, options.jobs);
    };
    auto processText = [&]() {
        return "in " + std::to_string(processCount) + (processCount == 1 ? " ngspice process" : " ngspice processes");
    };

    StepRun grid = cellStep();
    for (size_t c = 0; c < cells.size(); ++c)
        for (auto& edge : cells[c].edges) {
            auto points = missingPoints(edge);
            addUnit(grid, c, edge, points, deckSeconds(cells[c], points, false, false));
        }
    size_t gridPoints = grid.count;
    progress.begin("char: grids", gridPoints, "points");
    runStep(grid, "grid", "char_grid", false, false, [](EdgeRun& edge, const DeckPoint& point, const PointResult& result) {
        edge.points[{point.slew, point.load}] = result;
    });

    // Confirm each load limit on the grid's slowest corner
    for (auto& cell : cells) {
        double worst = 0.0;
        for (const auto& edge : cell.edges)
            worst = std::max(worst, transitionOf(cell.bench, edge,
                                                 edge.points.at({edge.slews.back(), edge.loads.back()}), edge.label));
        confirmLoadLimit(cell.model.name, worst, options.slewLimit);
        progress.note("char: " + cell.model.name + " output slew at max_capacitance and the slowest input is " +
                      fixed(worst * 1e12, 1) + " ps");
    }
    progress.end(processText());

    // Refine the tables: each process confirms its edges' midpoints in one deck, then simulates the rows and
    // columns they add in another
    size_t refinePoints = 0;
    for (int round = 1; round <= options.rounds; ++round) {
        std::vector<std::vector<EdgeRun*>> edges(cells.size());
        std::vector<std::vector<std::vector<Candidate>>> candidates(cells.size());
        std::vector<std::vector<double>> costs(cells.size());
        for (size_t c = 0; c < cells.size(); ++c)
            for (auto& edge : cells[c].edges) {
                auto found = roundCandidates(cells[c], edge, options);
                if (found.empty()) continue;
                edges[c].push_back(&edge);
                costs[c].push_back(deckSeconds(cells[c], midpointsOf(edge, found), false, false));
                candidates[c].push_back(std::move(found));
            }
        auto processes = planProcesses(costs, 2.0 * modelLoadSeconds, options.jobs);
        std::vector<std::string> roundFolders;
        for (const auto& cell : cells) roundFolders.push_back(cell.folder + "/round" + std::to_string(round));
        auto folders = processFolders(processes, roundFolders);
        std::vector<std::vector<std::ostringstream>> logs(cells.size());
        for (size_t c = 0; c < cells.size(); ++c) logs[c].resize(edges[c].size());
        std::vector<size_t> counts(processes.size(), 0);
        std::string confirmDeck = "char_confirm" + std::to_string(round);
        std::string extendDeck = "char_extend" + std::to_string(round);
        progress.begin("char: refinement round " + std::to_string(round), 0, "points");
        std::vector<std::function<void()>> jobs;
        for (size_t k = 0; k < processes.size(); ++k)
            jobs.push_back([&, k, round]() {
                const Process& process = processes[k];
                CellRun& cell = cells[process.group];
                std::string confirm = watchDeck(progress, folders[k], confirmDeck, "POINT", true);
                std::string extend = watchDeck(progress, folders[k], extendDeck, "POINT", true);

                // Simulate the midpoints of every edge
                std::vector<DeckPoint> points;
                for (size_t unit : process.units) {
                    auto own = midpointsOf(*edges[process.group][unit], candidates[process.group][unit]);
                    points.insert(points.end(), own.begin(), own.end());
                }
                auto results = simulateCell(cell.bench, points, cell.model.maxCapacitance, cell.model.maxTransition,
                                            folders[k], confirmDeck);
                counts[k] += points.size();

                // Confirm each edge's candidates and grow its axes
                size_t index = 0;
                for (size_t unit : process.units) {
                    EdgeRun& edge = *edges[process.group][unit];
                    std::map<std::pair<double, double>, PointResult> simulated;
                    for (const auto& point : midpointsOf(edge, candidates[process.group][unit]))
                        simulated[{point.slew, point.load}] = results[index++];
                    confirmCandidates(cell, edge, candidates[process.group][unit], simulated, round, options,
                                      logs[process.group][unit]);
                }

                // Simulate the new rows and columns
                std::vector<DeckPoint> missing;
                std::vector<EdgeRun*> owners;
                for (size_t unit : process.units) {
                    auto own = missingPoints(*edges[process.group][unit]);
                    missing.insert(missing.end(), own.begin(), own.end());
                    owners.insert(owners.end(), own.size(), edges[process.group][unit]);
                }
                if (!missing.empty()) {
                    auto added = simulateCell(cell.bench, missing, cell.model.maxCapacitance, cell.model.maxTransition,
                                              folders[k], extendDeck);
                    for (size_t i = 0; i < missing.size(); ++i)
                        owners[i]->points[{missing[i].slew, missing[i].load}] = added[i];
                    counts[k] += missing.size();
                }
                progress.unwatch(confirm);
                progress.unwatch(extend);
                progress.add(counts[k]);
            });
        spice::runAll(jobs, options.jobs);
        size_t roundPoints = 0;
        for (size_t c = 0; c < cells.size(); ++c)
            for (auto& log : logs[c]) progress.note(log.str());
        for (size_t count : counts) roundPoints += count;
        refinePoints += roundPoints;
        processCount = processes.size();
        progress.end(processText());
        if (roundPoints == 0) break;
    }

    // Simulate the final grid again under the shaped input, for path stages fed by the far end of a wire
    size_t shapedPoints = 0;
    if (options.shapeRamp > 0.0) {
        StepRun shaped = cellStep();
        for (size_t c = 0; c < cells.size(); ++c)
            for (auto& edge : cells[c].edges) {
                double lower = (edge.inputRising ? header.slewLowerRise : header.slewLowerFall) / 100.0;
                double upper = (edge.inputRising ? header.slewUpperRise : header.slewUpperFall) / 100.0;
                edge.shape = lineShape(options.shapeRamp, lower, upper);
                edge.shapedSlews = everyOther(edge.slews);
                edge.shapedLoads = everyOther(edge.loads);
                std::vector<DeckPoint> points;
                for (double slew : edge.shapedSlews)
                    for (double load : edge.shapedLoads)
                        points.push_back({edge.arc, edge.inputRising, slew, load, &edge.shape});
                addUnit(shaped, c, edge, points, deckSeconds(cells[c], points, false, false));
            }
        shapedPoints = shaped.count;
        progress.begin("char: shaped inputs", shapedPoints, "points");
        runStep(shaped, "shaped", "char_shaped", false, false,
                [](EdgeRun& edge, const DeckPoint& point, const PointResult& result) {
                    edge.shapedPoints[{point.slew, point.load}] = result;
                });
        progress.end(processText());
    }

    // Simulate a start short of the rail on every other point of the final grid, for ring stages whose far end has
    // not settled, sampling the output where the same point's rail waveform crosses each kept level. The output is
    // held by .ic, which no alter changes, so each output edge of a cell runs apart.
    size_t heldPoints = 0;
    if (options.startShare > 0.0) {
        StepRun held;
        for (auto& cell : cells)
            for (bool outputRising : {true, false}) {
                held.cells.push_back(&cell);
                held.folders.push_back(cell.folder + "/held_" + cell.bench.cell->output + "_" + edgeWord(outputRising));
            }
        held.edges.resize(held.cells.size());
        held.points.resize(held.cells.size());
        held.costs.resize(held.cells.size());
        for (size_t c = 0; c < cells.size(); ++c)
            for (auto& edge : cells[c].edges) {
                edge.startSlews = everyOther(edge.slews);
                edge.startLoads = everyOther(edge.loads);
                edge.startShare = options.startShare;
                std::vector<DeckPoint> points;
                for (double slew : edge.startSlews)
                    for (double load : edge.startLoads) points.push_back({edge.arc, edge.inputRising, slew, load, nullptr});
                addUnit(held, 2 * c + (edge.outputRising ? 0 : 1), edge, points,
                        deckSeconds(cells[c], points, false, false));
            }
        heldPoints = held.count;
        progress.begin("char: held starts", heldPoints, "points");
        auto processes = planProcesses(held.costs, modelLoadSeconds, options.jobs);
        auto folders = processFolders(processes, held.folders);
        std::vector<std::function<void()>> jobs;
        for (size_t k = 0; k < processes.size(); ++k)
            jobs.push_back([&, k]() {
                const Process& process = processes[k];
                CellRun& cell = *held.cells[process.group];
                auto levels = [&](const EdgeRun& edge) { return measuredLevels(cell.bench.header, edge.outputRising); };
                std::vector<DeckPoint> points;
                HeldStart start;
                start.share = options.startShare;
                for (size_t unit : process.units) {
                    const EdgeRun& edge = *held.edges[process.group][unit];
                    auto edgeLevels = levels(edge);
                    for (const auto& point : held.points[process.group][unit]) {
                        points.push_back(point);

                        // Shift the rail run's crossings by the time its input takes to its first slew threshold,
                        // where the held run's input starts
                        const PointResult& rail = edge.points.at({point.slew, point.load});
                        double share = rampShare(cell.bench.header, edge.inputRising);
                        double lead = startTime +
                                      point.slew / share * receiverWindows(cell.bench.header, edge.inputRising).start;
                        start.times.emplace_back();
                        for (double level : waveformLevels())
                            start.times.back().push_back(rail.crossings[levelIndex(edgeLevels, level)] - lead);
                    }
                }
                std::string log = watchDeck(progress, folders[k], "char_held", "POINT", true);
                auto results = simulateHeld(cell.bench, points, cell.model.maxCapacitance, cell.model.maxTransition,
                                            start, folders[k], "char_held");
                progress.unwatch(log);
                size_t index = 0;
                for (size_t unit : process.units) {
                    EdgeRun& edge = *held.edges[process.group][unit];
                    for (const auto& point : held.points[process.group][unit])
                        edge.heldPoints[{point.slew, point.load}] = results[index++];
                }
                progress.add(points.size());
            });
        spice::runAll(jobs, options.jobs);
        processCount = processes.size();
        progress.end(processText());
    }

    // Simulate the receiver's own slews and its open output on the first edge of each pin and direction, and again
    // every grid point of a receiver load whose step was too coarse for the input ramp, because a heavy output
    // lengthens the grid's step past the receiver windows of a fast input. The shaped input takes the same points
    // on the shaped grid's slews and loads, in the same process.
    std::vector<std::pair<CellRun*, EdgeRun*>> receiverEdges;
    for (auto& cell : cells) {
        std::set<std::pair<std::string, bool>> seen;
        for (auto& edge : cell.edges)
            if (seen.insert({edge.arc->relatedPin, edge.inputRising}).second) receiverEdges.push_back({&cell, &edge});
    }
    struct ReceiverRuns {
        std::vector<std::pair<double, double>> points;
        std::map<std::pair<double, double>, PointResult> results;
    };
    std::vector<ReceiverRuns> rampRuns(receiverEdges.size());
    std::vector<ReceiverRuns> shapedRuns(receiverEdges.size());
    StepRun receivers = cellStep();
    std::map<const EdgeRun*, size_t> receiverIndex;
    for (size_t k = 0; k < receiverEdges.size(); ++k) {
        auto [cell, edge] = receiverEdges[k];
        receiverIndex[edge] = k;
        double share = rampShare(cell->bench.header, edge->inputRising);
        // Run a point whose grid step is too coarse, and every open output, which no grid holds
        auto coarse = [&](double slew, double load) {
            return load == 0.0 || pointWindow(slew, load, cell->model.maxCapacitance, cell->model.maxTransition,
                                               share).maxStep > inputStep(slew / share);
        };
        auto collect = [&](const std::vector<double>& gridSlews, const std::vector<double>& loads, ReceiverRuns& runs) {
            for (double slew : gridSlews)
                for (double load : loads)
                    if (coarse(slew, load)) runs.points.push_back({slew, load});
            for (double slew : options.receiverSlews) {
                if (!(slew > edge->slews.back())) throw Error("char: receiver slews must lie past the grid's");
                for (double load : loads) runs.points.push_back({slew, load});
            }
        };
        collect(edge->slews, receiverLoads(edge->loads, options.receiverLoadCount), rampRuns[k]);
        if (!edge->shapedSlews.empty()) collect(edge->shapedSlews, openFirst(edge->shapedLoads), shapedRuns[k]);
        std::vector<DeckPoint> points = edgePoints(*edge->arc, edge->inputRising, rampRuns[k].points);
        auto shapedPoints = edgePoints(*edge->arc, edge->inputRising, shapedRuns[k].points, &edge->shape);
        points.insert(points.end(), shapedPoints.begin(), shapedPoints.end());
        addUnit(receivers, static_cast<size_t>(cell - cells.data()), *edge, points,
                deckSeconds(*cell, points, true, true));
    }
    size_t receiverPoints = receivers.count;
    progress.begin("char: receiver points", receiverPoints, "points");
    runStep(receivers, "receiver", "char_receiver", true, true,
            [&](EdgeRun& edge, const DeckPoint& point, const PointResult& result) {
                size_t k = receiverIndex.at(&edge);
                (point.shape ? shapedRuns[k] : rampRuns[k]).results[{point.slew, point.load}] = result;
            });
    progress.end(processText());

    // Assemble tables, pin capacitance and the remaining misses
    Result result;
    result.library.corner = corner.name;
    result.library.vdd = corner.vdd;
    result.library.temperature = corner.temperature;
    result.library.header = header;
    result.library.name = "dewl_lpflow_" + corner.name;
    for (auto& cell : cells) {
        for (const auto& edge : cell.edges) {
            EdgeTables tables = tablesOf(cell, edge, corner.vdd);

            // Take pin capacitance at the smallest load and the base slew nearest 100 ps
            double slew = slews.front();
            for (double candidate : slews)
                if (std::fabs(std::log(candidate / 100e-12)) < std::fabs(std::log(slew / 100e-12))) slew = candidate;
            const PointResult& point = edge.points.at({slew, tables.loads.front()});
            double capacitance = std::fabs(point.inputCharge) / corner.vdd;
            if (!(capacitance > 0.0) || capacitance > cell.model.maxCapacitance)
                throw Error(cell.model.name + ": pin " + edge.arc->relatedPin + " capacitance " +
                            spice::number(capacitance) + " F is out of range");
            auto& pin = cell.model.pins[edge.arc->relatedPin];
            double& slot = edge.inputRising ? pin.rise : pin.fall;
            if (slot == 0.0) slot = capacitance;

            // Take receiver capacitance over the edge's slew axis and the receiver loads
            ReceiverWindows windows = receiverWindows(header, edge.inputRising);
            ReceiverTable& receiver = edge.inputRising ? pin.receiverRise : pin.receiverFall;
            if (receiver.slews.empty()) {
                size_t index = 0;
                while (index < receiverEdges.size() && receiverEdges[index].second != &edge) ++index;
                if (index == receiverEdges.size())
                    throw Error(cell.model.name + ": pin " + edge.arc->relatedPin + " has no receiver runs");
                auto pointAt = [](const ReceiverRuns& runs, const std::map<std::pair<double, double>, PointResult>& grid,
                                  double each, double load) {
                    auto found = runs.results.find({each, load});
                    return found != runs.results.end() ? &found->second : &grid.at({each, load});
                };
                std::vector<double> rowSlews = tables.slews;
                rowSlews.insert(rowSlews.end(), options.receiverSlews.begin(), options.receiverSlews.end());

                // Take the window charges of each point as capacitances
                auto windowsOf = [&](const PointResult& point, double each, double load) {
                    double first = receiverCapacitance(point.firstCharge, edge.inputRising,
                                                       (windows.middle - windows.start) * corner.vdd);
                    double second = receiverCapacitance(point.secondCharge, edge.inputRising,
                                                        (windows.end - windows.middle) * corner.vdd);
                    for (double value : {first, second})
                        if (!(value > 0.0) || value > cell.model.maxCapacitance)
                            throw Error(cell.model.name + ": pin " + edge.arc->relatedPin + " " +
                                        edgeWord(edge.inputRising) + " receiver capacitance " +
                                        spice::number(value) + " F at slew " + spice::number(each) +
                                        " s and output load " + spice::number(load) + " F is out of range");
                    return std::pair{first, second};
                };
                receiver.loads = receiverLoads(tables.loads, options.receiverLoadCount);
                receiver.rampSplit = model::inputSplit(windows.start, windows.middle, windows.end);
                for (double each : rowSlews) {
                    receiver.slews.push_back(each);
                    receiver.first.emplace_back();
                    receiver.second.emplace_back();
                    for (double load : receiver.loads) {
                        auto [first, second] = windowsOf(*pointAt(rampRuns[index], edge.points, each, load), each, load);
                        receiver.first.back().push_back(first);
                        receiver.second.back().push_back(second);
                    }
                }

                // Take the same under the shaped input, on the shaped grid with the open output
                if (!edge.shapedSlews.empty()) {
                    receiver.shapeSplit =
                        model::inputSplit(shapeCrossing(edge.shape, windows.start),
                                          shapeCrossing(edge.shape, windows.middle), shapeCrossing(edge.shape, windows.end));
                    receiver.shapedSlews = edge.shapedSlews;
                    receiver.shapedSlews.insert(receiver.shapedSlews.end(), options.receiverSlews.begin(),
                                                options.receiverSlews.end());
                    receiver.shapedLoads = openFirst(edge.shapedLoads);
                    for (double each : receiver.shapedSlews) {
                        receiver.shapedFirst.emplace_back();
                        receiver.shapedSecond.emplace_back();
                        for (double load : receiver.shapedLoads) {
                            auto [first, second] =
                                windowsOf(*pointAt(shapedRuns[index], edge.shapedPoints, each, load), each, load);
                            receiver.shapedFirst.back().push_back(first);
                            receiver.shapedSecond.back().push_back(second);
                        }
                    }
                }
                model::checkReceiver(receiver, cell.model.name + " pin " + edge.arc->relatedPin);
                auto span = [](const Grid& values) {
                    double low = values.front().front(), high = low;
                    for (const auto& row : values)
                        for (double value : row) {
                            low = std::min(low, value);
                            high = std::max(high, value);
                        }
                    return fixed(low * 1e15, 2) + " to " + fixed(high * 1e15, 2) + " fF";
                };
                progress.note("char: " + cell.model.name + " " + edge.arc->relatedPin + " " +
                              edgeWord(edge.inputRising) + " receiver capacitance " + span(receiver.first) +
                              " before the delay threshold, " + span(receiver.second) + " after, over " +
                              std::to_string(receiver.slews.size()) + " slews and " +
                              std::to_string(receiver.loads.size()) + " output loads");
                if (receiver.shapeSplit > 0.0)
                    progress.note("char: " + cell.model.name + " " + edge.arc->relatedPin + " " +
                                  edgeWord(edge.inputRising) + " receiver capacitance under the shaped input (split " +
                                  fixed(receiver.shapeSplit, 3) + " against the ramp's " +
                                  fixed(receiver.rampSplit, 3) + ") " + span(receiver.shapedFirst) + " before, " +
                                  span(receiver.shapedSecond) + " after");
            }

            std::string arcName = edge.arc->relatedPin + " " + edgeWord(edge.inputRising) + " -> " + edge.arc->pin +
                                  " " + edgeWord(edge.outputRising);
            for (const auto& [name, grid] :
                 {std::pair<std::string, const Grid*>{"delay", &tables.delay}, {"transition", &tables.transition}}) {
                for (const Miss& miss : predictMisses(tables.slews, tables.loads, *grid, options.missShare, options.missFloor)) {
                    if (edge.cleared.count(missKey(name, miss, tables.slews, tables.loads))) continue;
                    RemainingMiss entry;
                    entry.cell = cell.model.name;
                    entry.arc = arcName;
                    entry.table = name;
                    if (miss.axis == 0)
                        entry.interval = "slew " + nsText(tables.slews[miss.interval]) + " to " +
                                         nsText(tables.slews[miss.interval + 1]) + " ns at load " +
                                         pfText(tables.loads[miss.row]) + " pF";
                    else if (miss.axis == 2)
                        entry.interval = "cell of slew " + nsText(tables.slews[miss.interval]) + " to " +
                                         nsText(tables.slews[miss.interval + 1]) + " ns and load " +
                                         pfText(tables.loads[miss.row]) + " to " +
                                         pfText(tables.loads[miss.row + 1]) + " pF";
                    else
                        entry.interval = "load " + pfText(tables.loads[miss.interval]) + " to " +
                                         pfText(tables.loads[miss.interval + 1]) + " pF at slew " +
                                         nsText(tables.slews[miss.row]) + " ns";
                    entry.predicted = miss.predicted;
                    entry.tolerance = miss.tolerance;
                    result.misses.push_back(entry);
                }
            }
            cell.model.edges.push_back(std::move(tables));
        }
        for (const auto& pin : cell.bench.cell->inputs)
            if (!cell.model.pins.count(pin)) throw Error(cell.model.name + ": input " + pin + " is related to no arc");
        result.library.cells.push_back(cell.model);
    }
    result.points = limitPoints + gridPoints + refinePoints + shapedPoints + heldPoints + receiverPoints;
    progress.say("char: " + std::to_string(result.points) + " points in all, " + fixed(seconds(started), 1) + " s");
    return result;
}

}  // namespace dewl::characterise
