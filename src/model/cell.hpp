// Cell models
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/cells.hpp"
#include "kit/libheader.hpp"

namespace dewl::model {

using Grid = std::vector<std::vector<double>>;  // [slew][load]

// One arc and one input edge, all in SI units
struct EdgeTables {
    std::string relatedPin;
    std::string pin;
    bool inputRising = true;
    bool outputRising = true;
    std::vector<double> slews;
    std::vector<double> loads;
    Grid delay;
    Grid transition;
    Grid energy;        // internal energy, joules
    Grid inputCharge;   // charge delivered by the input source, coulombs
    std::vector<std::vector<std::vector<double>>> crossings;  // [slew][load][level], from the input's threshold

    // The same crossings under shaped inputs (the far end of a long wire), by the inputs' tail ratios
    std::vector<double> shapes;
    std::vector<double> shapedSlews;   // every other slew and load of the table, ends kept
    std::vector<double> shapedLoads;
    std::vector<std::vector<std::vector<std::vector<double>>>> shapedCrossings;  // [shape][slew][load][level]

    // Starts short of the rail: the output released `startShare` of the swing short of the rail it leaves, at each
    // slew's release time (s, from the input's threshold crossing, negative), and the share of that deficit left
    // where the rail waveform of the same point crosses each level. Empty when no held starts were simulated.
    double startShare = 0.0;
    std::vector<double> startSlews;    // every other slew and load of the table, ends kept
    std::vector<double> startLoads;
    std::vector<double> startReleases;
    std::vector<std::vector<std::vector<double>>> persistence;  // [slew][load][level]
};

struct LeakageState {
    std::map<std::string, int> inputs;
    double power = 0.0;  // watts
};

// Receiver capacitance of one pin and edge over its input transition and the cell's own output load: charge from the
// slew threshold crossed first to the delay threshold (first) and from there to the other slew threshold (second),
// each over its own part of the swing
struct ReceiverTable {
    std::vector<double> slews;   // s
    std::vector<double> loads;   // F on the cell's own output, from an open output (0)
    Grid first;                  // [slew][load], F
    Grid second;                 // [slew][load], F

    // The same windows under a shaped input (the far end of a long wire), whose second window lasts longer, so the
    // load cell's output moves further inside it. The input's split (see inputSplit) places an edge between the ramp
    // and the shape. No shaped table when shapeSplit is 0.
    double rampSplit = 0.5;
    double shapeSplit = 0.0;
    std::vector<double> shapedSlews;   // s, spanning slews
    std::vector<double> shapedLoads;   // F, spanning loads
    Grid shapedFirst;                  // [shaped slew][shaped load], F
    Grid shapedSecond;
};

// Split of an input edge, the share of its time from the lower to the upper slew threshold that lies past the delay
// threshold, from its crossings of the three; a straight ramp between 20 and 80 % gives 0.5, the far end of a long
// wire about 0.66. Crossings out of order are an error.
double inputSplit(double lower, double middle, double upper);

// A table needs two or more slews and loads, both rising from a positive slew and a load that is not negative, and a
// positive value of each window at every point, and so does its shaped table when it has one, on axes with the same
// ends and a split past the ramp's; a garbled table is an error naming `what`
void checkReceiver(const ReceiverTable& table, const std::string& what);

struct PinCapacitance {
    double rise = 0.0;
    double fall = 0.0;
    ReceiverTable receiverRise;
    ReceiverTable receiverFall;
};

struct CellModel {
    std::string name;
    double area = 0.0;             // um^2
    double maxCapacitance = 0.0;   // farads
    double maxTransition = 0.0;    // seconds
    std::map<std::string, PinCapacitance> pins;
    std::vector<LeakageState> leakage;
    std::vector<EdgeTables> edges;
};

struct LibraryModel {
    std::string name;
    std::string corner;
    double vdd = 0.0;
    double temperature = 0.0;
    kit::LibertyHeader header;
    std::vector<CellModel> cells;
};

}  // namespace dewl::model
