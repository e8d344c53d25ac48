// Rings against transistor level
#include "verify/ring.hpp"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <mutex>
#include <set>
#include <sstream>

#include "timing/models.hpp"
#include "util/error.hpp"
#include "verify/histogram.hpp"
#include "verify/nets.hpp"

namespace dewl::verify {

namespace {

constexpr double kRingStep = 1e-12;

// Occurrences of each crossing measured from half a cycle before the window
constexpr int kOccurrences = 3;

// Generous delay figures of each reference cell at any of its pins, for the stop time only: a fixed delay, a drive
// resistance and a capacitance for each of its input pins as a load, above the largest it has (isobufsrc_4 SLEEP,
// 9.36 fF, under 10 fF). With them the period bound of each ring in tests/cases/rings.csv lies 1.6 to 2.0 times
// above the period ngspice gives it at tt.
struct DriveBound {
    const char* cell;
    double intrinsic;   // s
    double resistance;  // ohm
    double pin;         // F
};
const DriveBound kDriveBounds[] = {
    {"sky130_fd_sc_hd__lpflow_isobufsrc_1", 300e-12, 10e3, 10e-15},
    {"sky130_fd_sc_hd__lpflow_isobufsrc_2", 280e-12, 5e3, 10e-15},
    {"sky130_fd_sc_hd__lpflow_isobufsrc_4", 250e-12, 2.5e3, 10e-15},
    {"sky130_fd_sc_hd__lpflow_isobufsrc_8", 250e-12, 1.25e3, 20e-15},
    {"sky130_fd_sc_hd__lpflow_isobufsrc_16", 250e-12, 0.65e3, 40e-15},
    {"sky130_fd_sc_hd__lpflow_inputiso1p_1", 300e-12, 5e3, 10e-15},
    {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", 50e-12, 3e3, 10e-15},
};

const DriveBound& driveBound(const std::string& cell) {
    for (const DriveBound& bound : kDriveBounds)
        if (cell == bound.cell) return bound;
    throw Error("ring: no stop bound for cell " + cell);
}

std::string edgeWord(bool rising) { return rising ? "rise" : "fall"; }

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// Name of the node at stage k's input (from 0), the far end of the stage before it
std::string inputNode(size_t stage, size_t count) {
    return "far" + std::to_string(stage == 0 ? count : stage);
}

std::string crossingName(size_t stage, bool rising, int percent, int occurrence) {
    return "in" + std::to_string(stage + 1) + "_" + (rising ? "r" : "f") + std::to_string(percent) + "_" +
           std::to_string(occurrence);
}

std::string wireText(const ReferenceStage& stage) {
    char text[64];
    std::snprintf(text, sizeof text, "%s:%.0fum", stage.layer.c_str(), stage.lengthUm);
    return text;
}

// Run a check, naming `where` in its error
void at(const std::string& where, const std::function<void()>& check) {
    try {
        check();
    } catch (const Error& error) {
        throw Error(where + ": " + error.what());
    }
}

bool validName(const std::string& name) {
    if (name.empty() || !std::isalpha(static_cast<unsigned char>(name[0]))) return false;
    for (char c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    return true;
}

// Close a ring once its last row is read
void closeRing(const RingCase& ring, const std::string& where) {
    if (ring.stages.size() < 3)
        throw Error(where + ": ring '" + ring.name + "' has " + std::to_string(ring.stages.size()) +
                    " stages, and a ring needs at least three");
    int inverting = 0;
    for (const ReferenceStage& stage : ring.stages)
        if (referenceArc(stage.cell, stage.pin).inverting) ++inverting;
    if (inverting % 2 == 0)
        throw Error(where + ": ring '" + ring.name + "' has " + std::to_string(inverting) +
                    " inverting stages, and a ring oscillates only with an odd count");
}

double figure(const std::map<std::string, double>& values, const std::string& name, const std::string& ring,
              const std::string& deck) {
    auto found = values.find(name);
    if (found == values.end()) throw Error("ring " + ring + " (" + deck + "): no figure '" + name + "' in the log");
    if (!std::isfinite(found->second))
        throw Error("ring " + ring + " (" + deck + "): figure '" + name + "' is not finite");
    return found->second;
}

void checkFinite(const std::vector<double>& values, const std::string& what) {
    for (double value : values)
        if (!std::isfinite(value)) throw Error(what + ": a crossing is not finite");
}

}  // namespace

std::vector<RingCase> readRingCases(const std::string& file) {
    std::vector<RingCase> rings;
    std::set<std::string> names;
    std::string lastWhere;
    for (const CsvRow& row : readCsv(file, {"ring", "stage", "cell", "pin", "layer", "length_um", "tap"})) {
        std::string where = file + ":" + std::to_string(row.line);
        const std::string& name = row.fields[0];
        if (!validName(name))
            throw Error(where + ": ring name '" + name + "' must be a letter then letters, digits or _");

        // Start a ring, or continue the open one
        if (rings.empty() || rings.back().name != name) {
            if (!rings.empty()) closeRing(rings.back(), lastWhere);
            if (!names.insert(name).second) throw Error(where + ": rows of ring '" + name + "' are not together");
            rings.push_back(RingCase{name, {}, "", 0});
        }
        RingCase& ring = rings.back();
        size_t expected = ring.stages.size() + 1;
        if (row.fields[1] != std::to_string(expected))
            throw Error(where + ": stage '" + row.fields[1] + "' of ring '" + name + "', expected " +
                        std::to_string(expected));

        // Stage cell, pin, wire and tap
        ReferenceStage stage;
        stage.cell = row.fields[2];
        stage.pin = row.fields[3];
        stage.layer = row.fields[4];
        if (stage.cell.empty() || stage.pin.empty() || stage.layer.empty())
            throw Error(where + ": cell, pin and layer must all be given");
        at(where, [&]() { referenceArc(stage.cell, stage.pin); });
        at(where, [&]() { referenceWire(stage.layer, "nom"); });
        stage.lengthUm = positive(row.fields[5], where + ": length_um");
        ring.stages.push_back(stage);
        const std::string& tap = row.fields[6];
        if (!tap.empty()) {
            if (!ring.tapCell.empty())
                throw Error(where + ": ring '" + name + "' already has a tap on stage " +
                            std::to_string(ring.tapStage + 1) + ", and a ring takes at most one");
            if (!hasReferenceLoad(tap, "A")) throw Error(where + ": no reference load for tap " + tap + " pin A");
            ring.tapCell = tap;
            ring.tapStage = ring.stages.size() - 1;
        }
        lastWhere = where;
    }
    closeRing(rings.back(), lastWhere);
    return rings;
}

timing::RingSpec ringSpec(const RingCase& ring) {
    timing::RingSpec spec;
    for (const ReferenceStage& stage : ring.stages)
        spec.stages.push_back({stage.cell, stage.pin, stage.layer, stage.lengthUm});
    if (!ring.tapCell.empty()) {
        spec.tapCell = ring.tapCell;
        spec.tapPin = "A";
        spec.tapStage = ring.tapStage;
        spec.tapOutput = kOutputLoad;
    }
    return spec;
}

// Each stage's load counts twice, once for its own delay and once for the slow input it hands the next stage
double stageDelayBound(const RingCase& ring, size_t stage, const std::string& rcCorner) {
    if (stage >= ring.stages.size()) throw Error("ring " + ring.name + ": no stage " + std::to_string(stage + 1));
    const ReferenceStage& driver = ring.stages[stage];
    const DriveBound& bound = driveBound(driver.cell);
    WirePerUm wire = referenceWire(driver.layer, rcCorner);
    double load = wire.capacitance * driver.lengthUm + driveBound(ring.stages[(stage + 1) % ring.stages.size()].cell).pin;
    if (!ring.tapCell.empty() && ring.tapStage == stage) load += driveBound(ring.tapCell).pin;
    return bound.intrinsic + 2.0 * bound.resistance * load + wire.resistance * driver.lengthUm * load;
}

double periodBound(const RingCase& ring, const std::string& rcCorner) {
    double sum = 0.0;
    for (size_t k = 0; k < ring.stages.size(); ++k) sum += stageDelayBound(ring, k, rcCorner);
    return 2.0 * sum;
}

double ringStopTime(const RingCase& ring, const std::string& rcCorner, const RingWindow& window) {
    if (window.skipped < 1) throw Error("ring: the window must skip at least one rising crossing");
    if (window.cycles < 2) throw Error("ring: the window must hold at least two cycles");
    if (!(window.tolerance > 0.0)) throw Error("ring: the start-up tolerance must be positive");
    return (window.skipped + window.cycles + 1) * periodBound(ring, rcCorner);
}

std::string ringDeck(const RingCase& ring, const BenchInputs& inputs, const RingWindow& window) {
    size_t count = ring.stages.size();
    if (count < 3) throw Error("ring " + ring.name + ": a ring needs at least three stages");
    for (const ReferenceStage& stage : ring.stages)
        if (!(stage.lengthUm > 0.0)) throw Error("ring " + ring.name + ": wire length must be positive");
    std::string rcCorner = rcCornerOf(inputs.corner);
    double stop = ringStopTime(ring, rcCorner, window);
    if (stop / kRingStep > kMaxRingSteps)
        throw Error("ring " + ring.name + ": a stop time of " + format("%.1f", stop * 1e9) + " ns needs more than " +
                    format("%.0f", kMaxRingSteps) + " steps of 1 ps");

    // Stages, each wrapper driving its wire into the next stage's input
    std::ostringstream circuit;
    for (size_t k = 0; k < count; ++k) {
        const ReferenceStage& stage = ring.stages[k];
        WirePerUm wire = referenceWire(stage.layer, rcCorner);
        std::string index = std::to_string(k + 1);
        circuit << "Xdrive" << index << " " << inputNode(k, count) << " near" << index << " vdd ref_drive_"
                << shortCellName(stage.cell) << "_" << stage.pin << "\n";
        circuit << "Xwire" << index << " near" << index << " far" << index
                << " ref_wire30 rtotal=" << spice::number(wire.resistance * stage.lengthUm)
                << " ctotal=" << spice::number(wire.capacitance * stage.lengthUm) << "\n";
    }
    if (!ring.tapCell.empty()) {
        if (!hasReferenceLoad(ring.tapCell, "A")) throw Error("ring " + ring.name + ": no reference load for the tap");
        circuit << "Xtap far" << ring.tapStage + 1 << " vdd ref_load_" << shortCellName(ring.tapCell) << "_A\n";
    }

    // Stage 1's input starts low while its output is held where a high input puts it
    std::ostringstream initial;
    bool level = true;
    for (size_t k = 0; k < count; ++k) {
        if (referenceArc(ring.stages[k].cell, ring.stages[k].pin).inverting) level = !level;
        initial << (k ? " " : "") << "v(near" << k + 1 << ")=" << spice::number(level ? inputs.vdd : 0.0);
    }

    std::ostringstream saves;
    for (size_t k = 0; k < count; ++k) saves << (k ? " " : "") << "v(far" << k + 1 << ")";

    // Window on stage 1's input, then every stage input's crossings from half a cycle before it
    std::ostringstream measures;
    std::string first = "v(" + inputNode(0, count) + ")";
    std::string half = spice::number(0.5 * inputs.vdd);
    int skipped = window.skipped;
    int cycles = window.cycles;
    measures << "meas tran ring_before when " << first << "=" << half << " rise=" << skipped << "\n";
    measures << "meas tran window_start when " << first << "=" << half << " rise=" << skipped + 1 << "\n";
    measures << "meas tran window_end when " << first << "=" << half << " rise=" << skipped + cycles + 1 << "\n";
    measures << "meas tran cycle_first trig " << first << " val=" << half << " rise=" << skipped + 1 << " targ "
             << first << " val=" << half << " rise=" << skipped + 2 << "\n";
    measures << "meas tran cycle_last trig " << first << " val=" << half << " rise=" << skipped + cycles << " targ "
             << first << " val=" << half << " rise=" << skipped + cycles + 1 << "\n";
    measures << "let stage_start = window_start - 0.5 * (window_start - ring_before)\n";
    for (size_t k = 0; k < count; ++k)
        for (const char* extreme : {"max", "min"})
            measures << "meas tran far" << k + 1 << "_" << extreme << " " << extreme << " v(far" << k + 1
                     << ") from=$&window_start to=$&window_end\n";
    for (size_t k = 0; k < count; ++k) {
        for (bool rising : {true, false}) {
            for (int percent : {20, 50, 80}) {
                std::string volts = spice::number(percent / 100.0 * inputs.vdd);
                for (int occurrence = 1; occurrence <= kOccurrences; ++occurrence)
                    measures << "meas tran " << crossingName(k, rising, percent, occurrence) << " when v("
                             << inputNode(k, count) << ")=" << volts << " " << edgeWord(rising) << "=" << occurrence
                             << " td=$&stage_start\n";
            }
        }
    }

    std::string cells = spice::fillTemplate(spice::loadTemplate("ref_cells"),
                                            {{"output_load", spice::number(kOutputLoad)}}, "ref_cells");
    std::map<std::string, std::string> fields = {
        {"name", ring.name},
        {"header", inputs.header},
        {"netlist", inputs.netlist},
        {"wire", spice::loadTemplate("ref_wire")},
        {"cells", cells},
        {"circuit", circuit.str()},
        {"initial", initial.str()},
        {"saves", saves.str()},
        {"print_step", spice::number(kRingStep)},
        {"stop", spice::number(stop)},
        {"max_step", spice::number(kRingStep)},
        {"measures", measures.str()},
    };
    return spice::fillTemplate(spice::loadTemplate("ref_ring"), fields, "ref_ring");
}

StagePick pickStage(const EdgeCrossings& input, const EdgeCrossings& farEnd, bool farRising, double windowStart,
                    const std::string& what) {
    checkFinite(input.middle, what);
    checkFinite(farEnd.low, what);
    checkFinite(farEnd.middle, what);
    checkFinite(farEnd.high, what);
    const double none = std::numeric_limits<double>::quiet_NaN();
    auto least = [&](const std::vector<double>& values, const std::function<bool(double)>& take) {
        double best = none;
        for (double value : values)
            if (take(value) && !(value >= best)) best = value;
        return best;
    };
    auto greatest = [&](const std::vector<double>& values, const std::function<bool(double)>& take) {
        double best = none;
        for (double value : values)
            if (take(value) && !(value <= best)) best = value;
        return best;
    };

    // Stage input, then the next cell's input
    StagePick pick;
    pick.start = least(input.middle, [&](double t) { return t >= windowStart; });
    if (std::isnan(pick.start)) throw Error(what + ": no 50 % crossing of the stage input from the window's start");
    pick.end = least(farEnd.middle, [&](double t) { return t > pick.start; });
    if (std::isnan(pick.end)) throw Error(what + ": no 50 % crossing of the far end after the stage input's");

    // Far-end 20 % and 80 % crossings on either side of its 50 % crossing
    const std::vector<double>& before = farRising ? farEnd.low : farEnd.high;
    const std::vector<double>& after = farRising ? farEnd.high : farEnd.low;
    pick.early = greatest(before, [&](double t) { return t <= pick.end; });
    pick.late = least(after, [&](double t) { return t >= pick.end; });
    if (std::isnan(pick.early) || std::isnan(pick.late))
        throw Error(what + ": no " + (farRising ? "20 %" : "80 %") + " and " + (farRising ? "80 %" : "20 %") +
                    " crossings of the far end around its 50 % crossing");

    // Both must belong to the same edge, with no other 50 % crossing between them
    for (double t : farEnd.middle)
        if (t != pick.end && t >= pick.early && t <= pick.late)
            throw Error(what + ": the far end's 20 % and 80 % crossings span more than one edge");
    return pick;
}

RingReference readRingReference(const spice::RunOutput& output, const RingCase& ring, const RingWindow& window,
                                double vdd) {
    std::map<std::string, double> values = spice::figures(output);
    auto read = [&](const std::string& name) { return figure(values, name, ring.name, output.deckPath); };
    size_t count = ring.stages.size();
    if (count < 3) throw Error("ring " + ring.name + ": a ring needs at least three stages");
    if (window.cycles < 1) throw Error("ring: the window must hold a cycle");

    // Period over the window, its first and last cycles in agreement
    RingReference reference;
    reference.windowStart = read("window_start");
    reference.windowEnd = read("window_end");
    reference.firstCycle = read("cycle_first");
    reference.lastCycle = read("cycle_last");
    reference.period = (reference.windowEnd - reference.windowStart) / window.cycles;
    if (!(reference.period > 0.0) || !(reference.firstCycle > 0.0) || !(reference.lastCycle > 0.0))
        throw Error("ring " + ring.name + " (" + output.deckPath + "): the measured cycles are not positive");
    double change = std::fabs(reference.lastCycle - reference.firstCycle) / reference.firstCycle;
    if (!(change <= window.tolerance)) {
        std::ostringstream text;
        text << "ring " << ring.name << ": start-up not passed, cycle " << window.skipped + 1 << " took "
             << format("%.2f", reference.firstCycle * 1e12) << " ps and cycle " << window.skipped + window.cycles
             << " " << format("%.2f", reference.lastCycle * 1e12) << " ps, " << format("%.3f", 100.0 * change)
             << " % apart against " << format("%.3f", 100.0 * window.tolerance) << " % allowed";
        throw Error(text.str());
    }

    // Each stage by its far-end edge
    auto crossings = [&](size_t stage, bool rising) {
        EdgeCrossings edge;
        for (int occurrence = 1; occurrence <= kOccurrences; ++occurrence) {
            edge.low.push_back(read(crossingName(stage, rising, 20, occurrence)));
            edge.middle.push_back(read(crossingName(stage, rising, 50, occurrence)));
            edge.high.push_back(read(crossingName(stage, rising, 80, occurrence)));
        }
        return edge;
    };
    for (size_t k = 0; k < count; ++k) {
        bool inverting = referenceArc(ring.stages[k].cell, ring.stages[k].pin).inverting;
        for (bool farRising : {true, false}) {
            bool inputRising = inverting ? !farRising : farRising;
            StagePick pick =
                pickStage(crossings(k, inputRising), crossings((k + 1) % count, farRising), farRising,
                          reference.windowStart,
                          "ring " + ring.name + " stage " + std::to_string(k + 1) + " far end " + edgeWord(farRising));
            reference.delay[farRising ? 0 : 1].push_back(pick.delay());
            reference.slew[farRising ? 0 : 1].push_back(pick.slew());
        }

        // Share of the swing the far end misses: below the top before it falls, above the bottom before it rises
        if (!(vdd > 0.0)) throw Error("ring " + ring.name + ": the supply must be positive");
        double high = read("far" + std::to_string(k + 1) + "_max");
        double low = read("far" + std::to_string(k + 1) + "_min");
        if (!(high > low)) throw Error("ring " + ring.name + ": stage " + std::to_string(k + 1) + "'s far end does not swing");
        reference.start[0].push_back(low / vdd);
        reference.start[1].push_back(1.0 - high / vdd);
    }
    return reference;
}

double ringPeriodErrorPct(double predicted, double reference) {
    if (!std::isfinite(predicted) || !std::isfinite(reference)) throw Error("ring error: a period is not finite");
    if (!(reference > 0.0)) throw Error("ring error: reference period is not positive");
    return 100.0 * std::fabs(predicted - reference) / reference;
}

double RingComparison::periodErrorPct() const { return ringPeriodErrorPct(predictedPeriod, reference.period); }

double worstPeriodError(const std::vector<RingComparison>& rows, std::string* where) {
    Worst worst;
    for (const RingComparison& row : rows) worst.consider(row.periodErrorPct(), row.ring);
    if (where) *where = worst.what();
    return worst.value();
}

void printRingReport(const std::string& corner, const std::vector<RingComparison>& rows, const RingWindow& window,
                     std::ostream& out) {
    if (rows.empty()) throw Error("ring: nothing was compared");
    out << "Rings at corner " << corner << ", dewl against transistor-level ngspice of each whole ring\n";
    char line[320];

    // Stage tables, one per ring
    Histogram delays(-10.0, 10.0, 10);
    Histogram slews(-1.5, 1.5, 12);
    Worst worstDelay;
    Worst worstDelayRatio;
    Worst worstSlew;
    Worst worstStart;
    std::map<std::string, Worst> byDriver, slewByDriver;
    std::vector<std::string> delayMisses;
    std::vector<std::string> slewMisses;
    for (const RingComparison& row : rows) {
        size_t count = row.stages.size();
        for (int edge : {0, 1}) {
            if (row.reference.delay[edge].size() != count || row.reference.slew[edge].size() != count ||
                row.predictedDelay[edge].size() != count || row.predictedSlew[edge].size() != count ||
                row.reference.start[edge].size() != count || row.predictedStart[edge].size() != count)
                throw Error("ring " + row.ring + ": " + std::to_string(count) +
                            " stages, but not as many delays, slews and starts of each edge");
        }
        for (int edge : {0, 1}) {
            for (size_t k = 0; k < count; ++k) {
                if (!std::isfinite(row.reference.delay[edge][k]) || !std::isfinite(row.reference.slew[edge][k]) ||
                    !std::isfinite(row.predictedDelay[edge][k]) || !std::isfinite(row.predictedSlew[edge][k]) ||
                    !std::isfinite(row.reference.start[edge][k]) || !std::isfinite(row.predictedStart[edge][k]))
                    throw Error("ring " + row.ring + ": a delay or slew of stage " + std::to_string(k + 1) +
                                " is not finite");
                if (!(row.reference.delay[edge][k] > 0.0) || !(row.reference.slew[edge][k] > 0.0))
                    throw Error("ring " + row.ring + ": a simulated delay or slew of stage " + std::to_string(k + 1) +
                                " is not positive");
            }
        }
        out << "\nRing " << row.ring << ", " << count << " stages" << (row.tap.empty() ? "" : ", tap " + row.tap)
            << "\n";
        std::snprintf(line, sizeof line, "%5s  %-38s %-4s %9s %9s %11s %11s %8s %11s %11s %8s\n", "stage",
                      "cell and wire", "far", "start ng", "dewl", "delay ng", "delay dewl", "error %", "slew ng",
                      "slew dewl", "of bound");
        out << line;
        for (size_t k = 0; k < count; ++k) {
            for (int edge : {0, 1}) {
                double ngDelay = row.reference.delay[edge][k];
                double dewlDelay = row.predictedDelay[edge][k];
                double ngSlew = row.reference.slew[edge][k];
                double dewlSlew = row.predictedSlew[edge][k];
                double delayPct = 100.0 * (dewlDelay / ngDelay - 1.0);
                double delayRatio = errorRatio(dewlDelay, ngDelay);
                double slewRatio = errorRatio(dewlSlew, ngSlew);
                double slewSign = dewlSlew < ngSlew ? -1.0 : 1.0;
                double ngStart = 100.0 * row.reference.start[edge][k];
                double dewlStart = 100.0 * row.predictedStart[edge][k];
                std::snprintf(line, sizeof line,
                              "%5zu  %-38s %-4s %9.2f %9.2f %11.1f %11.1f %+8.2f %11.1f %11.1f %+8.2f\n", k + 1,
                              edge == 0 ? row.stages[k].c_str() : "", edge == 0 ? "rise" : "fall", ngStart, dewlStart,
                              ngDelay * 1e12, dewlDelay * 1e12, delayPct, ngSlew * 1e12, dewlSlew * 1e12,
                              slewSign * slewRatio);
                out << line;

                std::string what = "ring " + row.ring + ", stage " + std::to_string(k + 1) + " (" + row.stages[k] +
                                   "), far end " + (edge == 0 ? "rise" : "fall") + ", corner " + corner;
                delays.add(delayPct);
                slews.add(slewSign * slewRatio);
                worstDelay.consider(std::fabs(delayPct), what);
                worstDelayRatio.consider(delayRatio, what);
                worstSlew.consider(slewRatio, what);
                worstStart.consider(ngStart, what);
                byDriver[row.stages[k].substr(0, row.stages[k].find(' '))].consider(delayRatio, what);
                slewByDriver[row.stages[k].substr(0, row.stages[k].find(' '))].consider(slewRatio, what);
                if (delayRatio > 1.0) {
                    std::snprintf(line, sizeof line, ": delay %.1f ps against %.1f ps (%+.2f %%, %.2f of the bound)",
                                  dewlDelay * 1e12, ngDelay * 1e12, delayPct, delayRatio);
                    delayMisses.push_back(what + line);
                }
                if (slewRatio > 1.0) {
                    std::snprintf(line, sizeof line, ": slew %.1f ps against %.1f ps (%+.2f %%, %.2f of the bound)",
                                  dewlSlew * 1e12, ngSlew * 1e12, 100.0 * (dewlSlew / ngSlew - 1.0), slewRatio);
                    slewMisses.push_back(what + line);
                }
            }
        }
    }
    out << "(ps, by the far end's edge: a stage's delay runs from its cell's input 50 % to the next cell's input 50 %, "
           "its slew is the far end's 20-80 %, and a slew error is signed as a share of max(5 %, 2 ps). A start is the "
           "share of the swing, in %, by which the far end misses the rail it leaves: ngspice's over the window, "
           "dewl's at its cell's release)\n\n";

    // Periods
    std::snprintf(line, sizeof line, "%-34s %6s %14s %14s %9s %12s\n", "ring", "stages", "ngspice (ps)", "dewl (ps)",
                  "error %", "ngspice (s)");
    out << line;
    std::vector<std::string> periodMisses;
    for (const RingComparison& row : rows) {
        double signedPct = 100.0 * (row.predictedPeriod / row.reference.period - 1.0);
        std::snprintf(line, sizeof line, "%-34s %6zu %14.2f %14.2f %+9.3f %12.1f\n", row.ring.c_str(),
                      row.stages.size(), row.reference.period * 1e12, row.predictedPeriod * 1e12, signedPct,
                      row.runSeconds);
        out << line;
        if (row.periodErrorPct() > 10.0) {
            std::snprintf(line, sizeof line, ": period %.2f ps against %.2f ps (%+.3f %%)", row.predictedPeriod * 1e12,
                          row.reference.period * 1e12, signedPct);
            periodMisses.push_back("ring " + row.ring + ", corner " + corner + line);
        }
    }
    std::string worstRing;
    double worstPeriod = worstPeriodError(rows, &worstRing);
    out << "\nPeriod misses past 10 %: " << periodMisses.size() << "\n";
    for (const std::string& miss : periodMisses) out << "  miss: " << miss << "\n";
    out << "Worst ring: " << worstRing << ".\n\n";

    // Stage histograms and misses
    out << delays.render("Stage delay error, %, signed");
    out << "Stage delay misses past max(5 %, 2 ps): " << delayMisses.size() << "\n";
    for (const std::string& miss : delayMisses) out << "  miss: " << miss << "\n";
    out << "Worst stage delay: " << worstDelay.what() << ".\n";
    out << "Worst stage delay against its bound: " << worstDelayRatio.what() << ".\n\n";
    out << slews.render("Stage slew error at each far end, as a share of max(5 %, 2 ps), signed");
    out << "Stage slew misses past max(5 %, 2 ps): " << slewMisses.size() << "\n";
    for (const std::string& miss : slewMisses) out << "  miss: " << miss << "\n";
    out << "Worst stage slew: " << worstSlew.what() << ".\n";
    out << "Largest share of the swing a far end misses: " << worstStart.what() << ".\n\n";

    // Start-up and the cycles taken
    out << "Start-up: each ring skips the first " << window.skipped
        << " rising 50 % crossings of stage 1's input and takes the period over the next " << window.cycles
        << " whole cycles, whose first and last must agree within " << format("%.2f", 100.0 * window.tolerance)
        << " %.\n";
    for (const RingComparison& row : rows) {
        const RingReference& reference = row.reference;
        double change = std::fabs(reference.lastCycle - reference.firstCycle) / reference.firstCycle;
        std::snprintf(line, sizeof line,
                      "  %s: cycles %d to %d, from %.3f ns to %.3f ns, first %.2f ps and last %.2f ps, %.4f %% apart\n",
                      row.ring.c_str(), window.skipped + 1, window.skipped + window.cycles,
                      reference.windowStart * 1e9, reference.windowEnd * 1e9, reference.firstCycle * 1e12,
                      reference.lastCycle * 1e12, 100.0 * change);
        out << line;
    }
    out << "\n";

    // Figures
    for (const RingComparison& row : rows) {
        std::snprintf(line, sizeof line, "%s_period_error_pct = %.3f\n", row.ring.c_str(), row.periodErrorPct());
        out << line;
    }
    std::snprintf(line, sizeof line, "period_error_pct = %.3f\n", worstPeriod);
    out << line;
    std::snprintf(line, sizeof line, "stage_delay_error_pct = %.3f\n", worstDelay.value());
    out << line;
    std::snprintf(line, sizeof line, "stage_delay_error_ratio = %.4f\n", worstDelayRatio.value());
    out << line;
    std::snprintf(line, sizeof line, "stage_slew_error_ratio = %.4f\n", worstSlew.value());
    out << line;
    std::snprintf(line, sizeof line, "start_miss_pct = %.3f\n", worstStart.value());
    out << line;

    // Each driver's worst stage delay and slew, for the library's table by cell
    for (const auto& [driver, worst] : byDriver) {
        std::snprintf(line, sizeof line, "%s_stage_delay_error_ratio = %.4f\n", driver.c_str(), worst.value());
        out << line;
    }
    for (const auto& [driver, worst] : slewByDriver) {
        std::snprintf(line, sizeof line, "%s_stage_slew_error_ratio = %.4f\n", driver.c_str(), worst.value());
        out << line;
    }
}

void runRingBench(const RingOptions& options, std::ostream& out) {
    BenchInputs inputs = benchInputs();
    std::vector<RingCase> rings = readRingCases(options.cases);
    std::string modelsDir = options.models.empty() ? "build/lib/" + inputs.corner : options.models;
    timing::Models models = timing::Models::load(modelsDir, inputs.corner);
    RingWindow window;
    std::cerr << "ring: " << rings.size() << " rings at corner " << inputs.corner << ", models from " << modelsDir
              << "\n";

    // Leave out each ring holding a cell the library lacks, by name
    std::vector<RingCase> kept;
    for (const RingCase& ring : rings) {
        std::vector<std::string> taps;
        if (!ring.tapCell.empty()) taps.push_back(ring.tapCell);
        std::string absent =
            absentCell(ring.stages, taps, [&](const std::string& cell) { return models.hasCell(cell); });
        if (absent.empty()) kept.push_back(ring);
        else out << "left out: ring " << ring.name << ": " << absent << " is not in the library\n";
    }
    if (kept.empty()) throw Error("ring: no ring of " + options.cases + " can run on " + modelsDir);
    rings = kept;

    // Time every ring
    std::vector<timing::RingResult> predictions(rings.size());
    std::vector<std::string> failures;
    for (size_t i = 0; i < rings.size(); ++i) {
        try {
            predictions[i] = timing::timeRing(models, ringSpec(rings[i]));
        } catch (const Error& error) {
            failures.push_back("ring " + rings[i].name + ", dewl: " + error.what());
        }
    }

    // Simulate each whole ring in its own folder, every ring tried whatever the others give
    std::vector<RingReference> references(rings.size());
    std::vector<double> seconds(rings.size(), 0.0);
    std::vector<std::string> runFailures(rings.size());
    std::mutex lock;
    size_t finished = 0;
    std::vector<std::function<void()>> jobs;
    for (size_t i = 0; i < rings.size(); ++i) {
        jobs.push_back([&, i]() {
            auto started = std::chrono::steady_clock::now();
            std::string failure;
            try {
                std::string deck = ringDeck(rings[i], inputs, window);
                spice::RunOutput output = spice::run(inputs.folder + "/rings/" + rings[i].name, "ref_ring", deck);
                references[i] = readRingReference(output, rings[i], window, inputs.vdd);
            } catch (const Error& error) {
                failure = error.what();
            }
            seconds[i] = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
            std::lock_guard<std::mutex> guard(lock);
            runFailures[i] = failure;
            std::cerr << "ring: [" << ++finished << "/" << rings.size() << "] " << rings[i].name
                      << (failure.empty() ? " simulated" : " failed") << " in " << format("%.1f", seconds[i])
                      << " s\n";
        });
    }
    spice::runAll(jobs, options.jobs);
    for (size_t i = 0; i < rings.size(); ++i)
        if (!runFailures[i].empty()) failures.push_back("ring " + rings[i].name + ", ngspice: " + runFailures[i]);
    if (!failures.empty()) {
        for (const std::string& failure : failures) out << "failed: " << failure << "\n";
        throw Error("ring: " + std::to_string(failures.size()) + " rings could not be timed or simulated");
    }

    // Pair each ring's stages with the reference, by far-end edge
    std::vector<RingComparison> rows;
    for (size_t i = 0; i < rings.size(); ++i) {
        const RingCase& ring = rings[i];
        RingComparison row;
        row.ring = ring.name;
        for (const ReferenceStage& stage : ring.stages)
            row.stages.push_back(shortCellName(stage.cell) + " " + stage.pin + " " + wireText(stage));
        if (!ring.tapCell.empty())
            row.tap = shortCellName(ring.tapCell) + " A on stage " + std::to_string(ring.tapStage + 1) + "'s far end";
        row.predictedPeriod = predictions[i].period;
        row.reference = references[i];
        row.runSeconds = seconds[i];
        for (size_t k = 0; k < ring.stages.size(); ++k) {
            for (bool rising : {true, false}) {
                const timing::EdgeResult& edge = predictions[i].farEnd(k, rising).edge;
                row.predictedDelay[rising ? 0 : 1].push_back(edge.delay);
                row.predictedSlew[rising ? 0 : 1].push_back(edge.slew);
                row.predictedStart[rising ? 0 : 1].push_back(edge.startFar);
            }
        }
        rows.push_back(row);
    }
    printRingReport(inputs.corner, rows, window, out);
}

}  // namespace dewl::verify
