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

// "name = value" lines of a log, grouped under the last "TAG a b" line
std::map<std::pair<int, int>, std::map<std::string, double>> pointRecords(const std::string& log,
                                                                          const std::string& tag) {
    std::map<std::pair<int, int>, std::map<std::string, double>> blocks;
    static const std::regex figure(R"(^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$))");
    std::istringstream lines(log);
    std::string line;
    bool open = false;
    std::pair<int, int> key;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == tag) {
            if (!(words >> key.first >> key.second)) throw Error("cannot read '" + line + "'");
            open = true;
            blocks[key];
            continue;
        }
        std::smatch match;
        if (open && std::regex_search(line, match, figure)) blocks[key][match[1]] = std::stod(match[2]);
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

EdgeDeck edgeDeck(const Bench& bench, const kit::Arc& arc, bool inputRising,
                  const std::vector<std::pair<double, double>>& points, double maxCapacitance, double slewLimit,
                  bool fineInput, const InputShape* shape, const std::vector<const InputShape*>* pointShapes,
                  bool windowsOnly) {
    if (points.empty()) throw Error(bench.cell->name + ": an edge deck needs one or more points");
    if (pointShapes && pointShapes->size() != points.size())
        throw Error(bench.cell->name + ": an edge deck needs one input shape per point");
    auto shapeOf = [&](size_t k) { return pointShapes ? (*pointShapes)[k] : shape; };
    const kit::Cell& cell = *bench.cell;
    std::map<std::string, int> state = arc.sideState;
    state[arc.relatedPin] = inputRising ? 1 : 0;
    bool outputRising = kit::evaluate(cell, state) != 0;
    state[arc.relatedPin] = inputRising ? 0 : 1;
    if ((kit::evaluate(cell, state) != 0) == outputRising)
        throw Error(cell.name + ": " + arc.relatedPin + " does not switch " + arc.pin + " with its side state");
    double vdd = bench.vdd;
    double share = rampShare(bench.header, inputRising);

    // Drive the switching input at the first point's slew and hold the side inputs
    std::ostringstream sources;
    std::vector<double> firstWave = switchWave(points.front().first, share, vdd, inputRising, shapeOf(0));
    sources << "Vswitch " << node(arc.relatedPin) << " 0 PWL(";
    for (size_t k = 0; k < firstWave.size(); k += 2) {
        if (shapeOf(0) && k > 0) sources << "\n+";
        sources << (k > 0 ? " " : "") << spice::exact(firstWave[k]) << " " << spice::exact(firstWave[k + 1]);
    }
    sources << ")\n";
    for (const auto& pin : cell.inputs) {
        if (pin == arc.relatedPin) continue;
        auto side = arc.sideState.find(pin);
        if (side == arc.sideState.end()) throw Error(cell.name + ": arc " + arc.relatedPin + " has no side state for " + pin);
        sources << "Vside_" << node(pin) << " " << node(pin) << " 0 " << (side->second ? "{vdd}" : "0") << "\n";
    }

    // Measure each point, its load and input set by alter, since a reset would read the model library again
    EdgeDeck deck;
    deck.levels = measuredLevels(bench.header, outputRising);
    double inputThreshold = (inputRising ? bench.header.inputRise : bench.header.inputFall) / 100.0 * vdd;
    std::ostringstream commands;
    ReceiverWindows windows = receiverWindows(bench.header, inputRising);
    for (size_t k = 0; k < points.size(); ++k) {
        double slew = points[k].first;
        double load = points[k].second;
        const InputShape* pointShape = shapeOf(k);
        Window window = pointWindow(slew, load, maxCapacitance, slewLimit, share);
        if (fineInput) window.maxStep = std::min(window.maxStep, inputStep(slew / share));
        double ramp = slew / share;
        auto windowTime = [&](double level) {
            return startTime + (pointShape ? slew * shapeCrossing(*pointShape, level) : level * ramp);
        };

        // Run a shaped input until it has settled; its breakpoints set the time points along the edge. A run for the
        // receiver windows alone stops just past them, because a heavy output would settle long after at the
        // input's fine step.
        if (pointShape) window.stop += pointShape->span * slew;
        if (windowsOnly) window.stop = windowTime(windows.end) + 20.0 * window.maxStep;
        deck.stops.push_back(window.stop);
        commands << "echo \"POINT " << k << " 0\"\n"
                 << "alter cload = " << spice::exact(load) << "\n"
                 << "alter @vswitch[pwl] = [";
        for (double value : switchWave(slew, share, vdd, inputRising, pointShape))
            commands << " " << spice::exact(value);
        commands << " ]\n"
                 << "tran " << spice::number(window.maxStep) << " " << spice::number(window.stop) << " 0 "
                 << spice::number(window.maxStep) << "\n";
        if (!windowsOnly) {
            commands << "meas tran tin when v(" << node(arc.relatedPin) << ")=" << spice::number(inputThreshold)
                     << " " << (inputRising ? "rise" : "fall") << "=1\n";
            for (size_t l = 0; l < deck.levels.size(); ++l) {
                double volts = (outputRising ? deck.levels[l] : 1.0 - deck.levels[l]) * vdd;
                commands << "meas tran c" << l << " when v(" << node(cell.output) << ")=" << spice::number(volts)
                         << " " << (outputRising ? "rise" : "fall") << "=1\n";
            }
            commands << "meas tran qsupply integ i(vsupply) from=0 to=" << spice::number(window.stop) << "\n"
                     << "meas tran qinput integ i(vswitch) from=0 to=" << spice::number(window.stop) << "\n";
        }

        // Split the input charge between the slew thresholds at the delay threshold, where the input crosses them
        commands << "meas tran qfirst integ i(vswitch) from=" << spice::number(windowTime(windows.start))
                 << " to=" << spice::number(windowTime(windows.middle)) << "\n"
                 << "meas tran qsecond integ i(vswitch) from=" << spice::number(windowTime(windows.middle))
                 << " to=" << spice::number(windowTime(windows.end)) << "\n";
    }

    std::map<std::string, std::string> fields = {
        {"cell", cell.name},
        {"related", arc.relatedPin},
        {"edge", edgeWord(inputRising)},
        {"pin", arc.pin},
        {"header", bench.modelLines.empty() ? kit::modelHeader(*bench.corner) : bench.modelLines},
        {"subckt", bench.subcircuit.text},
        {"load", spice::exact(points.front().second)},
        {"sources", sources.str()},
        {"connections", connections(cell, bench.subcircuit)},
        {"output", node(cell.output)},
        {"points", commands.str()},
    };
    deck.text = spice::fillTemplate(spice::loadTemplate("char_arc"), fields, "char_arc");
    return deck;
}

std::vector<PointResult> simulateEdge(const Bench& bench, const kit::Arc& arc, bool inputRising,
                                      const std::vector<std::pair<double, double>>& points, double maxCapacitance,
                                      double slewLimit, const std::string& folder, const std::string& deckName,
                                      bool fineInput, const InputShape* shape,
                                      const std::vector<const InputShape*>* pointShapes, bool windowsOnly) {
    EdgeDeck deck = edgeDeck(bench, arc, inputRising, points, maxCapacitance, slewLimit, fineInput, shape, pointShapes,
                             windowsOnly);
    spice::RunOutput output = spice::run(folder, deckName, deck.text);

    // Read every point back
    auto blocks = pointRecords(output.log, "POINT");
    std::vector<PointResult> results;
    for (size_t k = 0; k < points.size(); ++k) {
        auto found = blocks.find({static_cast<int>(k), 0});
        if (found == blocks.end()) throw Error(output.deckPath + ": point " + std::to_string(k) + " has no results");
        const auto& values = found->second;
        PointResult point;
        if (!windowsOnly) {
            point.inputTime = need(values, "tin", output.deckPath);
            for (size_t l = 0; l < deck.levels.size(); ++l)
                point.crossings.push_back(need(values, "c" + std::to_string(l), output.deckPath));
            point.supplyCharge = need(values, "qsupply", output.deckPath);
            point.inputCharge = need(values, "qinput", output.deckPath);
        }
        point.firstCharge = need(values, "qfirst", output.deckPath);
        point.secondCharge = need(values, "qsecond", output.deckPath);
        point.stop = deck.stops[k];

        results.push_back(point);
    }
    return results;
}

EdgeDeck heldDeck(const Bench& bench, const kit::Arc& arc, bool inputRising,
                  const std::vector<std::pair<double, double>>& points, double maxCapacitance, double slewLimit,
                  const HeldStart& held) {
    if (points.empty()) throw Error(bench.cell->name + ": a held-start deck needs one or more points");
    if (held.times.size() != points.size())
        throw Error(bench.cell->name + ": a held-start deck needs one list of sample times per point");
    if (!(held.share > 0.0 && held.share < 0.5))
        throw Error(bench.cell->name + ": a held start must lie between 0 and half the swing short of the rail");
    const kit::Cell& cell = *bench.cell;
    std::map<std::string, int> state = arc.sideState;
    state[arc.relatedPin] = inputRising ? 1 : 0;
    bool outputRising = kit::evaluate(cell, state) != 0;
    double vdd = bench.vdd;
    double share = rampShare(bench.header, inputRising);

    // Start each input ramp at its first slew threshold, where the cell begins to switch, so that the output is
    // released there
    ReceiverWindows windows = receiverWindows(bench.header, inputRising);
    auto heldWave = [&](double slew) {
        double ramp = slew / share;
        double from = inputRising ? windows.start : 1.0 - windows.start;
        double to = inputRising ? 1.0 : 0.0;
        return std::vector<double>{0.0, from * vdd, ramp * (1.0 - windows.start), to * vdd};
    };

    // Drive the switching input, hold the side inputs, and start the output short of the rail it leaves
    std::ostringstream sources;
    std::vector<double> firstWave = heldWave(points.front().first);
    sources << "Vswitch " << node(arc.relatedPin) << " 0 PWL(";
    for (size_t k = 0; k < firstWave.size(); k += 2)
        sources << (k > 0 ? " " : "") << spice::exact(firstWave[k]) << " " << spice::exact(firstWave[k + 1]);
    sources << ")\n";
    for (const auto& pin : cell.inputs) {
        if (pin == arc.relatedPin) continue;
        auto side = arc.sideState.find(pin);
        if (side == arc.sideState.end()) throw Error(cell.name + ": arc " + arc.relatedPin + " has no side state for " + pin);
        sources << "Vside_" << node(pin) << " " << node(pin) << " 0 " << (side->second ? "{vdd}" : "0") << "\n";
    }
    double start = outputRising ? held.share : 1.0 - held.share;
    sources << ".ic v(" << node(cell.output) << ")=" << spice::exact(start * vdd) << "\n";

    // Sample each point's output at its own times
    EdgeDeck deck;
    double inputThreshold = (inputRising ? bench.header.inputRise : bench.header.inputFall) / 100.0 * vdd;
    std::ostringstream commands;
    for (size_t k = 0; k < points.size(); ++k) {
        double slew = points[k].first;
        double load = points[k].second;
        Window window = pointWindow(slew, load, maxCapacitance, slewLimit, share);
        for (double t : held.times[k])
            if (!std::isfinite(t) || !(t < window.stop))
                throw Error(cell.name + ": a held-start sample time lies past its point's run");
        deck.stops.push_back(window.stop);
        commands << "echo \"POINT " << k << " 0\"\n"
                 << "alter cload = " << spice::exact(load) << "\n"
                 << "alter @vswitch[pwl] = [";
        for (double value : heldWave(slew)) commands << " " << spice::exact(value);
        commands << " ]\n"
                 << "tran " << spice::number(window.maxStep) << " " << spice::number(window.stop) << " 0 "
                 << spice::number(window.maxStep) << "\n"
                 << "meas tran tin when v(" << node(arc.relatedPin) << ")=" << spice::number(inputThreshold) << " "
                 << (inputRising ? "rise" : "fall") << "=1\n";
        for (size_t l = 0; l < held.times[k].size(); ++l)
            if (held.times[k][l] > 0.0)
                commands << "meas tran s" << l << " find v(" << node(cell.output) << ") at="
                         << spice::exact(held.times[k][l]) << "\n";
    }

    std::map<std::string, std::string> fields = {
        {"cell", cell.name},
        {"related", arc.relatedPin},
        {"edge", edgeWord(inputRising)},
        {"pin", arc.pin},
        {"header", bench.modelLines.empty() ? kit::modelHeader(*bench.corner) : bench.modelLines},
        {"subckt", bench.subcircuit.text},
        {"load", spice::exact(points.front().second)},
        {"sources", sources.str()},
        {"connections", connections(cell, bench.subcircuit)},
        {"output", node(cell.output)},
        {"points", commands.str()},
    };
    deck.text = spice::fillTemplate(spice::loadTemplate("char_arc"), fields, "char_arc");
    return deck;
}

std::vector<HeldResult> simulateHeld(const Bench& bench, const kit::Arc& arc, bool inputRising,
                                     const std::vector<std::pair<double, double>>& points, double maxCapacitance,
                                     double slewLimit, const HeldStart& held, const std::string& folder,
                                     const std::string& deckName) {
    EdgeDeck deck = heldDeck(bench, arc, inputRising, points, maxCapacitance, slewLimit, held);
    spice::RunOutput output = spice::run(folder, deckName, deck.text);
    std::map<std::string, int> state = arc.sideState;
    state[arc.relatedPin] = inputRising ? 1 : 0;
    bool outputRising = kit::evaluate(*bench.cell, state) != 0;

    // Read every point back as shares of the swing
    auto blocks = pointRecords(output.log, "POINT");
    std::vector<HeldResult> results;
    for (size_t k = 0; k < points.size(); ++k) {
        auto found = blocks.find({static_cast<int>(k), 0});
        if (found == blocks.end()) throw Error(output.deckPath + ": point " + std::to_string(k) + " has no results");
        HeldResult point;
        point.inputTime = need(found->second, "tin", output.deckPath);
        // Take a sample before the release as the held start itself
        for (size_t l = 0; l < held.times[k].size(); ++l) {
            if (!(held.times[k][l] > 0.0)) {
                point.values.push_back(held.share);
                continue;
            }
            double volts = need(found->second, "s" + std::to_string(l), output.deckPath);
            point.values.push_back(outputRising ? volts / bench.vdd : 1.0 - volts / bench.vdd);
        }
        results.push_back(point);
    }
    return results;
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

// Simulate the points of an edge that are not yet known
size_t fillEdge(CellRun& cell, EdgeRun& edge, const std::string& deckName) {
    std::vector<std::pair<double, double>> missing;
    for (double slew : edge.slews)
        for (double load : edge.loads)
            if (!edge.points.count({slew, load})) missing.push_back({slew, load});
    if (missing.empty()) return 0;
    auto results = simulateEdge(cell.bench, *edge.arc, edge.inputRising, missing, cell.model.maxCapacitance,
                                cell.model.maxTransition, cell.folder + "/" + edge.label, deckName);
    for (size_t k = 0; k < missing.size(); ++k) edge.points[missing[k]] = results[k];
    return missing.size();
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
    auto blocks = pointRecords(output.log, "STATE");
    for (unsigned bits = 0; bits < states; ++bits) {
        auto found = blocks.find({static_cast<int>(bits), 0});
        if (found == blocks.end()) throw Error(output.deckPath + ": no leakage for state " + std::to_string(bits));
        LeakageState entry;
        entry.inputs = inputState(info, bits);
        entry.power = need(found->second, "leak", output.deckPath) * vdd;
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

// One refinement round of an edge; returns the points simulated
size_t refineEdge(CellRun& cell, EdgeRun& edge, int round, const Options& options, std::ostream& log) {
    const Bench& bench = cell.bench;
    Grid delay = tableOf(edge, [&](const PointResult& p) { return delayOf(bench, edge, p); });
    Grid transition =
        tableOf(edge, [&](const PointResult& p) { return transitionOf(bench, edge, p, edge.label); });

    // Pick up to four predicted misses of each table
    struct Candidate {
        Miss miss;
        std::string table;
        double slew;
        double load;
    };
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
    if (candidates.empty()) return 0;

    // Simulate the midpoints
    std::vector<std::pair<double, double>> midpoints;
    for (const auto& candidate : candidates) {
        std::pair<double, double> point{candidate.slew, candidate.load};
        if (std::find(midpoints.begin(), midpoints.end(), point) == midpoints.end()) midpoints.push_back(point);
    }
    auto results = simulateEdge(bench, *edge.arc, edge.inputRising, midpoints, cell.model.maxCapacitance,
                                cell.model.maxTransition, cell.folder + "/" + edge.label,
                                "char_confirm" + std::to_string(round));
    std::map<std::pair<double, double>, PointResult> simulated;
    for (size_t k = 0; k < midpoints.size(); ++k) simulated[midpoints[k]] = results[k];
    size_t count = midpoints.size();

    // Confirm each against bilinear interpolation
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

    // Grow the axes and simulate the new rows and columns
    for (double slew : newSlews) insertBreakpoint(edge.slews, slew);
    for (double load : newLoads) insertBreakpoint(edge.loads, load);
    for (const auto& [point, result] : simulated)
        if (std::find(edge.slews.begin(), edge.slews.end(), point.first) != edge.slews.end() &&
            std::find(edge.loads.begin(), edge.loads.end(), point.second) != edge.loads.end())
            edge.points[point] = result;
    count += fillEdge(cell, edge, "char_extend" + std::to_string(round));
    return count;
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
    }
    std::ostringstream opening;
    opening << "char: " << cells.size() << (cells.size() == 1 ? " cell" : " cells") << " at corner " << corner.name
            << " (" << corner.vdd << " V, " << corner.temperature << " C), thresholds from " << header.libraryName
            << ", " << options.jobs << (options.jobs == 1 ? " ngspice run" : " ngspice runs") << " at once";
    progress.say(opening.str());

    // Find leakage and load limits
    size_t limitPoints = cells.size() * 8;
    progress.begin("char: limits and leakage", limitPoints, "bisection runs");
    std::vector<std::function<void()>> jobs;
    for (auto& cell : cells)
        jobs.push_back([&cell, &options, &progress]() {
            std::string log = watchDeck(progress, cell.folder + "/cell", "char_cell", "LIMIT", false);
            runCellDeck(cell, options, progress);
            progress.unwatch(log);
            progress.add(8);
        });
    spice::runAll(jobs, options.jobs);
    progress.end();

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
    jobs.clear();
    size_t gridPoints = 0;
    for (const auto& cell : cells)
        for (const auto& edge : cell.edges) gridPoints += edge.slews.size() * edge.loads.size();
    progress.begin("char: grids", gridPoints, "points");
    for (auto& cell : cells)
        for (auto& edge : cell.edges) {
            jobs.push_back([&cell, &edge, &progress]() {
                auto begun = std::chrono::steady_clock::now();
                std::string log = watchDeck(progress, cell.folder + "/" + edge.label, "char_grid", "POINT", true);
                size_t count = fillEdge(cell, edge, "char_grid");
                progress.unwatch(log);
                progress.add(count);
                progress.note("char: " + cell.model.name + " " + edge.label + " grid, " + std::to_string(count) +
                              " points, " + fixed(seconds(begun), 1) + " s");
            });
        }
    spice::runAll(jobs, options.jobs);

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
    progress.end();

    // Refine the tables
    size_t refinePoints = 0;
    for (int round = 1; round <= options.rounds; ++round) {
        jobs.clear();
        std::vector<std::ostringstream> logs;
        size_t edgeCount = 0;
        for (auto& cell : cells) edgeCount += cell.edges.size();
        std::vector<size_t> counts(edgeCount, 0);
        logs.resize(edgeCount);
        progress.begin("char: refinement round " + std::to_string(round), 0, "points");
        size_t index = 0;
        for (auto& cell : cells)
            for (auto& edge : cell.edges) {
                jobs.push_back([&cell, &edge, &counts, &logs, index, round, &options, &progress]() {
                    std::string folder = cell.folder + "/" + edge.label;
                    std::string confirm =
                        watchDeck(progress, folder, "char_confirm" + std::to_string(round), "POINT", true);
                    std::string extend =
                        watchDeck(progress, folder, "char_extend" + std::to_string(round), "POINT", true);
                    counts[index] = refineEdge(cell, edge, round, options, logs[index]);
                    progress.unwatch(confirm);
                    progress.unwatch(extend);
                    progress.add(counts[index]);
                });
                ++index;
            }
        spice::runAll(jobs, options.jobs);
        size_t roundPoints = 0;
        for (size_t i = 0; i < edgeCount; ++i) {
            progress.note(logs[i].str());
            roundPoints += counts[i];
        }
        refinePoints += roundPoints;
        progress.end();
        if (roundPoints == 0) break;
    }

    // Simulate the final grid again under the shaped input, for path stages fed by the far end of a wire
    size_t shapedPoints = 0;
    if (options.shapeRamp > 0.0) {
        jobs.clear();
        for (auto& cell : cells)
            for (auto& edge : cell.edges) {
                double lower = (edge.inputRising ? header.slewLowerRise : header.slewLowerFall) / 100.0;
                double upper = (edge.inputRising ? header.slewUpperRise : header.slewUpperFall) / 100.0;
                edge.shape = lineShape(options.shapeRamp, lower, upper);
                edge.shapedSlews = everyOther(edge.slews);
                edge.shapedLoads = everyOther(edge.loads);
                shapedPoints += edge.shapedSlews.size() * edge.shapedLoads.size();
            }
        progress.begin("char: shaped inputs", shapedPoints, "points");
        for (auto& cell : cells)
            for (auto& edge : cell.edges) {
                jobs.push_back([&cell, &edge, &progress]() {
                    std::vector<std::pair<double, double>> points;
                    for (double slew : edge.shapedSlews)
                        for (double load : edge.shapedLoads) points.push_back({slew, load});
                    std::string folder = cell.folder + "/" + edge.label;
                    std::string log = watchDeck(progress, folder, "char_shaped", "POINT", true);
                    auto results = simulateEdge(cell.bench, *edge.arc, edge.inputRising, points,
                                                cell.model.maxCapacitance, cell.model.maxTransition, folder,
                                                "char_shaped", false, &edge.shape);
                    progress.unwatch(log);
                    progress.add(points.size());
                    for (size_t k = 0; k < points.size(); ++k) edge.shapedPoints[points[k]] = results[k];
                });
            }
        spice::runAll(jobs, options.jobs);
        progress.end();
    }

    // Simulate a start short of the rail on every other point of the final grid, for ring stages whose far end has
    // not settled, sampling the output where the same point's rail waveform crosses each kept level
    size_t heldPoints = 0;
    if (options.startShare > 0.0) {
        jobs.clear();
        for (auto& cell : cells)
            for (auto& edge : cell.edges) {
                edge.startSlews = everyOther(edge.slews);
                edge.startLoads = everyOther(edge.loads);
                edge.startShare = options.startShare;
                heldPoints += edge.startSlews.size() * edge.startLoads.size();
            }
        progress.begin("char: held starts", heldPoints, "points");
        for (auto& cell : cells)
            for (auto& edge : cell.edges) {
                jobs.push_back([&cell, &edge, &progress, &options]() {
                    std::vector<std::pair<double, double>> points;
                    HeldStart held;
                    held.share = options.startShare;
                    auto levels = measuredLevels(cell.bench.header, edge.outputRising);
                    for (double slew : edge.startSlews)
                        for (double load : edge.startLoads) {
                            points.push_back({slew, load});
                            // Shift the rail run's crossings by the time its input takes to its first slew
                            // threshold, where the held run's input starts
                            const PointResult& rail = edge.points.at({slew, load});
                            double share = rampShare(cell.bench.header, edge.inputRising);
                            double lead = startTime +
                                          slew / share * receiverWindows(cell.bench.header, edge.inputRising).start;
                            held.times.emplace_back();
                            for (double level : waveformLevels())
                                held.times.back().push_back(rail.crossings[levelIndex(levels, level)] - lead);
                        }
                    std::string folder = cell.folder + "/" + edge.label;
                    std::string log = watchDeck(progress, folder, "char_held", "POINT", true);
                    auto results = simulateHeld(cell.bench, *edge.arc, edge.inputRising, points,
                                                cell.model.maxCapacitance, cell.model.maxTransition, held, folder,
                                                "char_held");
                    progress.unwatch(log);
                    progress.add(points.size());
                    for (size_t k = 0; k < points.size(); ++k) edge.heldPoints[points[k]] = results[k];
                });
            }
        spice::runAll(jobs, options.jobs);
        progress.end();
    }

    // Simulate the receiver's own slews and its open output on the first edge of each pin and direction, and again
    // every grid point of a receiver load whose step was too coarse for the input ramp, because a heavy output
    // lengthens the grid's step past the receiver windows of a fast input. The shaped input takes the same points
    // on the shaped grid's slews and loads.
    jobs.clear();
    std::vector<std::pair<CellRun*, const EdgeRun*>> receiverEdges;
    for (auto& cell : cells) {
        std::set<std::pair<std::string, bool>> seen;
        for (const auto& edge : cell.edges)
            if (seen.insert({edge.arc->relatedPin, edge.inputRising}).second) receiverEdges.push_back({&cell, &edge});
    }
    struct ReceiverRuns {
        std::vector<std::pair<double, double>> points;
        std::map<std::pair<double, double>, PointResult> results;
    };
    std::vector<ReceiverRuns> rampRuns(receiverEdges.size());
    std::vector<ReceiverRuns> shapedRuns(receiverEdges.size());
    size_t receiverPoints = 0;
    for (size_t k = 0; k < receiverEdges.size(); ++k) {
        auto [cell, edge] = receiverEdges[k];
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
            receiverPoints += runs.points.size();
        };
        collect(edge->slews, receiverLoads(edge->loads, options.receiverLoadCount), rampRuns[k]);
        if (!edge->shapedSlews.empty()) collect(edge->shapedSlews, openFirst(edge->shapedLoads), shapedRuns[k]);
    }
    progress.begin("char: receiver points", receiverPoints, "points");
    for (size_t k = 0; k < receiverEdges.size(); ++k) {
        jobs.push_back([&, k]() {
            auto [cell, edge] = receiverEdges[k];

            // Run the ramp's points and the shaped input's in one process, because loading the models costs more
            // than most of the points
            std::vector<std::pair<double, double>> points = rampRuns[k].points;
            points.insert(points.end(), shapedRuns[k].points.begin(), shapedRuns[k].points.end());
            if (points.empty()) return;
            std::vector<const InputShape*> shapes(rampRuns[k].points.size(), nullptr);
            shapes.resize(points.size(), &edge->shape);
            std::string folder = cell->folder + "/" + edge->label;
            std::string log = watchDeck(progress, folder, "char_receiver", "POINT", true);
            auto results = simulateEdge(cell->bench, *edge->arc, edge->inputRising, points,
                                        cell->model.maxCapacitance, cell->model.maxTransition, folder, "char_receiver",
                                        true, nullptr, &shapes, true);
            progress.unwatch(log);
            progress.add(points.size());
            for (size_t i = 0; i < points.size(); ++i) {
                ReceiverRuns& runs = shapes[i] ? shapedRuns[k] : rampRuns[k];
                runs.results[points[i]] = results[i];
            }
        });
    }
    spice::runAll(jobs, options.jobs);
    progress.end();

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
