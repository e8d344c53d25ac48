// Net and path timing
#include "timing/net.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

#include "timing/engine.hpp"
#include "timing/models.hpp"
#include "timing/receiver.hpp"
#include "timing/start.hpp"
#include "util/error.hpp"
#include "util/units.hpp"

namespace dewl::timing {

namespace {

// The far end's time from its upper slew threshold to model::tailLevel. Near the rail the cell is a plain
// resistance to the supply, lower than the R_T fitted on the 50 % point and the 20-80 % slew, which would settle the
// whole load too slowly. That resistance is the time constant of the lumped waveform's 95 to 99 % part at the net's
// total load, divided by that load, and the source rebuilt behind it drives the line.
double settlingPart(const DriverTable& table, double inputSlew, double inputTail, const Wire& wire,
                    const Thresholds& thresholds, const std::string& name, double upperTime, LineDrive& drive) {
    double load = std::clamp(wire.capacitance + wire.load, table.loads.front(), table.loads.back());
    Waveform lumped = interpolateWaveform(table, inputSlew, load, inputTail);
    auto timeAt = [&](double level) {
        for (size_t k = 0; k < lumped.levels.size(); ++k)
            if (std::fabs(lumped.levels[k] - level) < 1e-12) return lumped.times[k];
        throw Error(name + ": the driver's lumped waveform has no level " + std::to_string(level));
    };
    double resistance = (timeAt(0.99) - timeAt(0.95)) / std::log(5.0) / load;
    if (!(resistance > 0.0) || !std::isfinite(resistance))
        throw Error(name + ": the driver's lumped waveform gives no settling resistance");
    Source source = buildSource(lumped, resistance, load, name);
    Thresholds upperPart{thresholds.slewUpper, thresholds.slewLower, thresholds.slewUpper};
    EdgeResult settled = driveLine(resistance, source, wire, upperPart);
    drive = {resistance, source, wire.load, upperTime - settled.delay};
    return settled.farEndTail - settled.delay;
}

// Time a net. A guess, inside the path iteration, has its input slew and receiver loads moved onto the tables and
// checks no axis, so that an early value never refuses the net.
NetResult solveNet(const Models& models, const NetSpec& spec, bool settledValues) {
    std::string name = spec.name.empty() ? "net" : "net " + spec.name;
    if (!(spec.lengthUm > 0.0)) throw Error(name + ": wire length must be positive");
    if (spec.loads.empty()) throw Error(name + ": no load pins");
    if (!(spec.loadOutput >= 0.0) || !std::isfinite(spec.loadOutput))
        throw Error(name + ": the load cells' output load must not be negative");
    const DriverTable& table = models.driver(spec.driver, spec.relatedPin, spec.inputRising);

    // Add up wire and load pins, each pin taken at the edge it sees
    kit::WireRC rc = models.wire(spec.layer);
    NetResult result;
    result.wireResistance = rc.ohmPerUm * spec.lengthUm;
    result.wireCapacitance = rc.faradPerUm * spec.lengthUm;
    for (const Load& load : spec.loads) {
        if (load.count < 1) throw Error(name + ": load " + load.cell + " needs a count of at least 1");
        result.loadCapacitance += load.count * models.pinCapacitance(load.cell, load.pin, table.outputRising);
    }

    // Hold max_capacitance against the wire plus the pins' rise or fall_capacitance, as a Liberty reader does. The
    // receiver windows are a slew model and may sum past it.
    double total = result.wireCapacitance + result.loadCapacitance;
    double limit = models.maxCapacitance(spec.driver);
    if (total > limit)
        throw Error(name + ": total capacitance " + femto(total) + " lies past " + spec.driver +
                    "'s max_capacitance " + femto(limit));

    // Collect receiver tables and the slews they share
    struct Receiver {
        const ReceiverTable* table;
        int count;
        double output;
        std::string what;
    };
    std::vector<Receiver> receivers;
    double lowest = 0.0;
    double highest = std::numeric_limits<double>::infinity();
    for (const Load& load : spec.loads) {
        std::string what = name + ": load " + load.cell + " pin " + load.pin;
        const ReceiverTable& pin = models.receiver(load.cell, load.pin, table.outputRising);
        checkReceiver(pin, what);
        if (!std::isfinite(load.output)) throw Error(what + ": the load cell's output load is not finite");
        double output = load.output >= 0.0 ? load.output : spec.loadOutput > 0.0 ? spec.loadOutput : pin.loads.front();
        receivers.push_back({&pin, load.count, output, what});
        lowest = std::max(lowest, pin.slews.front());
        highest = std::min(highest, pin.slews.back());
    }
    if (!(lowest < highest)) throw Error(name + ": the load pins' receiver tables share no slew");
    auto receiverLoads = [&](const FarEdge& far, bool strict) {
        ReceiverValue sum;
        for (const Receiver& receiver : receivers) {
            ReceiverValue value =
                strict ? receiverAt(*receiver.table, far.slew, receiver.output, far.split, receiver.what)
                       : receiverClamped(*receiver.table, far.slew, receiver.output, far.split, receiver.what);
            sum.first += receiver.count * value.first;
            sum.second += receiver.count * value.second;
        }
        return sum;
    };

    // Keep a guess on the driver's slew axis
    double inputSlew = spec.inputSlew;
    if (!settledValues) inputSlew = std::clamp(inputSlew, table.slews.front(), table.slews.back());

    // Time each window with its own receiver load. While the slew moves, each window is kept under the driver's
    // characterised loads. The settled windows may pass them, because only their Ceff is read from the driver table.
    double ceiling = std::max(table.loads.back() - result.wireCapacitance, 0.0);
    Thresholds thresholds = models.thresholds(table.outputRising);
    Thresholds firstWindow{thresholds.delay, thresholds.slewLower, thresholds.delay};
    Thresholds secondWindow{thresholds.delay, thresholds.delay, thresholds.slewUpper};
    EdgeResult lower;
    EdgeResult upper;
    double upperOwnDelay = 0.0;
    ReceiverValue pins;
    bool held = true;
    auto solve = [&](const FarEdge& far) {
        pins = receiverLoads({std::clamp(far.slew, lowest, highest), far.split}, false);
        double first = held ? std::min(pins.first, ceiling) : pins.first;
        double second = held ? std::min(pins.second, ceiling) : pins.second;
        CeffLimits limits;
        limits.holdTotal = held;
        lower = timeEdge(table, inputSlew, Wire{result.wireResistance, result.wireCapacitance, first}, firstWindow,
                         limits, name, spec.inputTail);
        Wire upperWire{result.wireResistance, result.wireCapacitance, second};
        upper = timeEdge(table, inputSlew, upperWire, secondWindow, limits, name, spec.inputTail);

        // Start the second window's load at the first window's own 50 % crossing. Its own source, on the larger
        // load, crosses later under a stronger drive when the input ramp is slow and would shorten the 50-80 % part.
        Waveform switched =
            switchedWaveform(table, inputSlew, lower.ceff, upper.ceff, thresholds.delay, spec.inputTail);
        Source source = buildSource(switched, upper.driverResistance, upper.ceff, name);
        EdgeResult driven = driveLine(upper.driverResistance, source, upperWire, secondWindow);
        upper.slew = driven.slew;
        upper.source = source;
        upperOwnDelay = driven.delay;
        return FarEdge{lower.slew + upper.slew, model::inputSplit(0.0, lower.slew, lower.slew + upper.slew)};
    };

    // Iterate the far end's slew and split with the windows held, then from there with their own loads. The first
    // guess takes the far end as a ramp of the input's slew.
    FarEdge start{std::clamp(inputSlew, lowest, highest), receivers.front().table->rampSplit};
    SettledSlew settled = settleSlew(solve, start, ReceiverLimits{}, name);
    if (settledValues) {
        held = false;
        SettledSlew free = settleSlew(solve, {settled.slew, settled.split}, ReceiverLimits{}, name);
        free.iterations += settled.iterations;
        settled = free;
    }
    result.edge = lower;
    result.edge.upperDrive = {upper.driverResistance, upper.source, upper.loadCapacitance,
                              lower.delay - upperOwnDelay};
    describeLine(result.edge, Wire{result.wireResistance, result.wireCapacitance, lower.loadCapacitance});
    result.edge.slew = settled.slew;
    result.edge.upperTime = lower.delay + upper.slew;

    // Take the far end past its upper threshold from the cell's settling resistance
    double upperEnd = upper.slew + settlingPart(table, inputSlew, spec.inputTail,
                                                Wire{result.wireResistance, result.wireCapacitance, pins.second},
                                                thresholds, name, result.edge.upperTime, result.edge.settlingDrive);
    result.edge.farEndTail = lower.delay + upperEnd;
    result.edge.tail = model::inputTail(-lower.slew, upper.slew, upperEnd);
    result.edge.split = settled.split;
    result.edge.receiverLower = pins.first;
    result.edge.receiverUpper = pins.second;
    result.edge.receiverIterations = settled.iterations;
    result.edge.loadOutput = receivers.front().output;
    result.driverResistance = result.edge.driverResistance;
    result.edge.railDelay = result.edge.delay;
    result.edge.railSlew = result.edge.slew;
    result.edge.railUpper = result.edge.upperTime;

    // Add what is left of the edge before, when the line has not settled from it. Below a millionth of the swing
    // the start moves no crossing by a femtosecond, and a table without starts is taken from the rail.
    if (std::fabs(spec.startFar) >= 1e-6 || std::fabs(spec.startNear) >= 1e-6) {
        for (double deficit : {spec.startFar, spec.startNear})
            if (!std::isfinite(deficit) || std::fabs(deficit) > table.startShare * (1 + 1e-9))
                throw Error(name + ": the line starts " + std::to_string(100.0 * deficit) +
                            " % of the swing short of the rail, past the characterised start of " +
                            std::to_string(100.0 * table.startShare) + " %");
        if (!(spec.startTime < 0.0) || !std::isfinite(spec.startTime))
            throw Error(name + ": a start short of the rail needs its release time, before the input's 50 % crossing");
        double slew = inputSlew;
        if (!settledValues) slew = std::clamp(slew, table.startSlews.front(), table.startSlews.back());
        double ceff = std::clamp(lower.ceff, table.startLoads.front(), table.startLoads.back());
        Waveform rail = interpolateWaveform(table, slew, ceff, spec.inputTail);
        result.edge.release = spec.startTime;
        result.edge.startFar = spec.startFar;
        result.edge.startNear = spec.startNear;
        result.edge.startDrive = {lower.driverResistance,
                                  startSource(rail, interpolatePersistence(table, slew, ceff), result.edge.release,
                                              lower.driverResistance * lower.ceff),
                                  lower.loadCapacitance, 0.0};
        applyStart(result, thresholds, name);
    }
    if (!settledValues) return result;

    // Check the settled values once: receiver axes, then each window's Ceff against max_capacitance
    receiverLoads({settled.slew, settled.split}, true);
    for (const EdgeResult* window : {&lower, &upper})
        if (window->ceff > limit)
            throw Error(name + ": Ceff " + femto(window->ceff) + " of the " + (window == &lower ? "first" : "second") +
                        " receiver window lies past " + spec.driver + "'s max_capacitance " + femto(limit));
    return result;
}

}  // namespace

NetResult timeNet(const Models& models, const NetSpec& spec) { return solveNet(models, spec, true); }

NetResult guessNet(const Models& models, const NetSpec& spec) { return solveNet(models, spec, false); }

PathResult timePath(const Models& models, std::vector<NetSpec> stages, const PathLimits& limits) {
    if (stages.empty()) throw Error("path: no stages");
    if (limits.maxIterations < 1) throw Error("path: the iteration count limit must be at least 1");

    // Start each inner load output at the next stage's wire capacitance
    std::vector<double> outputs(stages.size(), 0.0);
    for (size_t k = 0; k + 1 < stages.size(); ++k) {
        const NetSpec& next = stages[k + 1];
        outputs[k] = next.lengthUm > 0.0 ? models.wire(next.layer).faradPerUm * next.lengthUm : 0.0;
    }
    outputs.back() = stages.back().loadOutput;

    // Chain the stages once with the given load outputs
    auto chain = [&](bool settledValues) {
        PathResult path;
        for (size_t k = 0; k < stages.size(); ++k) {
            if (k > 0) {
                const EdgeResult& before = path.results.back().edge;
                stages[k].inputSlew = before.slew;
                stages[k].inputTail = before.tail;
                stages[k].inputRising = before.outputRising;
            }
            stages[k].loadOutput = outputs[k];
            path.results.push_back(solveNet(models, stages[k], settledValues));
            path.delay += path.results.back().edge.delay;
        }
        path.stages = stages;
        return path;
    };

    // Read each load pin at the next stage's Ceff until none moves
    int iteration = 0;
    bool settled = false;
    double worst = 0.0;
    while (iteration < limits.maxIterations && !settled) {
        ++iteration;
        PathResult guess = chain(false);
        settled = true;
        worst = 0.0;
        for (size_t k = 0; k + 1 < stages.size(); ++k) {
            double next = guess.results[k + 1].edge.ceff;
            double change = std::fabs(next - outputs[k]) / next;
            worst = std::max(worst, change);
            if (change > limits.tolerance) settled = false;
            outputs[k] = next;
        }
    }
    if (!settled) {
        std::ostringstream text;
        text << "path from " << (stages.front().name.empty() ? "net" : stages.front().name)
             << ": the load cells' output loads did not settle to a relative " << limits.tolerance << " within "
             << limits.maxIterations << " passes (last change " << worst << ")";
        throw Error(text.str());
    }

    // Time the settled path with every limit checked
    PathResult path = chain(true);
    path.iterations = iteration;
    return path;
}

}  // namespace dewl::timing
