// Cell characterisation
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "char/grid.hpp"
#include "char/model.hpp"
#include "kit/cells.hpp"
#include "kit/corner.hpp"
#include "kit/netlist.hpp"
#include "util/progress.hpp"

namespace dewl::characterise {

struct Options {
    std::vector<std::string> cells;
    std::string corner = "tt";
    std::string netlistDir = "build/extracted";
    std::string netlistFile;      // one file holding every cell, in place of netlistDir
    std::string out;
    std::string runFolder;        // default: OUT/runs
    int jobs = 2;

    // Grid and refinement
    size_t slewCount = 11;
    double slewFirst = 5e-12;
    double slewLast = 1.5e-9;
    size_t loadCount = 11;
    double loadFirst = 0.5e-15;
    double slewPower = 1.5;       // both axes are denser at the fast, light end
    double loadPower = 3.0;
    double slewLimit = 1.5e-9;    // output slew that sets max_capacitance
    int rounds = 2;
    size_t confirmPerTable = 4;
    double missShare = 0.01;
    double missFloor = 0.5e-12;

    // Slews past the grid's at which only the receiver capacitance is taken, because the far end of a long wire
    // sees slower edges than any cell output
    std::vector<double> receiverSlews = {2.2e-9, 3.3e-9, 5e-9};
    double shapeRamp = 0.01;   // line time constants of the ramp behind the shaped input; 0 simulates no shapes

    // Share of the swing short of the rail from which the output starts at the held-start points, for ring stages
    // whose far end has not settled; 0 simulates none
    double startShare = 0.2;

    // Grid loads on the cell's own output at which receiver capacitance is taken, from the smallest to
    // max_capacitance
    size_t receiverLoadCount = 6;
};

// A table interval that still misses after refinement
struct RemainingMiss {
    std::string cell;
    std::string arc;        // "A rise -> X rise"
    std::string table;      // delay or transition
    std::string interval;   // "slew 0.02 to 0.06 ns at load 0.0105 pF"
    double predicted = 0.0;
    double tolerance = 0.0;
};

struct Result {
    LibraryModel library;
    std::vector<RemainingMiss> misses;
    size_t points = 0;
};

// Steps go to the progress lines; each cell's limits, grid runs, refinement candidates and receiver capacitance go to
// its log
Result characteriseCells(const Options& options, Progress& progress);

// The grid's worst output slew at the slowest input and max_capacitance must lie between 95 % and 100.5 % of the
// slew limit, or the bisection is not confirmed and this is an error naming the cell
void confirmLoadLimit(const std::string& cell, double worstTransition, double slewLimit);

// Deck pieces, shared with the netlist agreement check
struct Bench {
    const kit::Cell* cell = nullptr;
    kit::Subcircuit subcircuit;
    const kit::Corner* corner = nullptr;
    kit::LibertyHeader header;
    double vdd = 0.0;
    std::string modelLines;   // replaces the corner's model header when set
};

// Node of each port, in the subcircuit's order; a port dewl cannot tie is an error naming the netlist
std::string connections(const kit::Cell& cell, const kit::Subcircuit& subcircuit);

// Stop time and maximum step of one point, by count from the slew and load
struct Window {
    double stop = 0.0;
    double maxStep = 0.0;
};
Window pointWindow(double slew, double load, double maxCapacitance, double slewLimit, double rampShare);

// Largest step that resolves the receiver windows of an input ramp of this duration
double inputStep(double ramp);

// One simulated point of an arc and edge
struct PointResult {
    double inputTime = 0.0;            // input threshold crossing, s
    std::vector<double> crossings;     // at measuredLevels(), s, absolute
    double supplyCharge = 0.0;         // integral of i(Vsupply), C (negative when drawn)
    double inputCharge = 0.0;          // integral of the switching input's source current, C
    double firstCharge = 0.0;          // the same from the slew threshold crossed first to the delay threshold
    double secondCharge = 0.0;         // from the delay threshold to the slew threshold crossed last
    double stop = 0.0;
};

// Output levels simulated at every point: waveformLevels() and the header's thresholds
std::vector<double> measuredLevels(const kit::LibertyHeader& header, bool outputRising);

// Windows of the receiver capacitance on an input ramp, as shares of the ramp and of the swing: the slew threshold
// crossed first, the delay threshold and the slew threshold crossed last
struct ReceiverWindows {
    double start = 0.0;
    double middle = 0.0;
    double end = 0.0;
};
ReceiverWindows receiverWindows(const kit::LibertyHeader& header, bool inputRising);

// Receiver capacitance of a window from the source's charge over it and the window's swing in volts, positive for
// either edge
double receiverCapacitance(double charge, bool inputRising, double volts);

// Output loads of the receiver tables: an open output (0), then `count` loads spread over the grid's by index, always
// holding its first and last
std::vector<double> receiverLoads(const std::vector<double>& gridLoads, size_t count);

// An open output (0) ahead of positive loads
std::vector<double> openFirst(const std::vector<double>& loads);

// Input edge shaped as the far end of an open distributed RC line driven by a short ramp. Times are in units of
// the edge's own slew (its crossings of the slew thresholds lie 1 apart) from the start of the edge, values in
// shares of the swing; `tail` is its tail ratio (model::inputTail) and `span` the time by which it settles.
struct InputShape {
    std::vector<double> times;
    std::vector<double> values;
    double tail = 0.0;
    double span = 0.0;
};

// Every other point of an axis from its first, with its last kept; the shaped grid's axes, because the shape moves
// the waveforms smoothly and a full grid would double the cost of characterising
std::vector<double> everyOther(const std::vector<double>& axis);

// The shape for a ramp of `rampTime` line time constants, with the slew measured between the given shares
InputShape lineShape(double rampTime, double slewLower, double slewUpper);

// First time (in units of the slew, from the start of the edge) at which a shape's samples, joined by straight lines
// as the PWL source joins them, reach `level`; a level outside the shape's swing is an error
double shapeCrossing(const InputShape& shape, double level);

// Times and levels of the switching input's PWL at one slew, alternating from time zero, in volts
std::vector<double> switchWave(double slew, double rampShare, double vdd, bool inputRising, const InputShape* shape);

// One point of a cell's deck: an arc and input edge at one slew and output load, under a straight ramp or, with a
// shape, under that shape stretched to the slew
struct DeckPoint {
    const kit::Arc* arc = nullptr;
    bool inputRising = true;
    double slew = 0.0;
    double load = 0.0;
    const InputShape* shape = nullptr;
};

// Every point of one arc and edge at the given (slew, load) pairs, all under the same input
std::vector<DeckPoint> edgePoints(const kit::Arc& arc, bool inputRising,
                                  const std::vector<std::pair<double, double>>& points,
                                  const InputShape* shape = nullptr);

// Run window of one point as its deck sets it. `fineInput` holds the step to inputStep as well, and `windowsOnly`
// stops the run just past the receiver windows.
Window deckWindow(const Bench& bench, const DeckPoint& point, double maxCapacitance, double slewLimit, bool fineInput,
                  bool windowsOnly);

// Deck of points of one cell, any arcs and edges in any order. Every input pin has its own PWL source (Vin_PIN), a
// ramp or shape on the switching pin of a point and a constant level on each side pin. The first point's sources
// and load are written into the circuit, and every point sets all of them by alter before its run. Each point
// echoes its index, pin and edge, its stop time is kept, and so are the output levels it measures.
struct CellDeck {
    std::string text;
    std::vector<double> stops;
    std::vector<std::vector<double>> levels;   // [point][level], shares of the swing
    std::vector<std::string> labels;           // "A rise", as the point echoes it
    std::vector<bool> outputRising;
};
CellDeck cellDeck(const Bench& bench, const std::vector<DeckPoint>& points, double maxCapacitance, double slewLimit,
                  bool fineInput = false, bool windowsOnly = false);

// Results of a cell deck's run from its log, in the deck's order. A point that is missing, echoes another pin or
// edge than the deck gave it, or lacks a figure is an error naming the deck and the point. `windowsOnly` reads the
// window charges alone, leaving the other figures at zero.
std::vector<PointResult> readCellDeck(const CellDeck& deck, const std::string& log, const std::string& deckPath,
                                      bool windowsOnly = false);

// Simulate the points of one cell in one ngspice process
std::vector<PointResult> simulateCell(const Bench& bench, const std::vector<DeckPoint>& points, double maxCapacitance,
                                      double slewLimit, const std::string& folder, const std::string& deckName,
                                      bool fineInput = false, bool windowsOnly = false);

// Simulate points of one arc and edge in one ngspice process, all under the same input
std::vector<PointResult> simulateEdge(const Bench& bench, const kit::Arc& arc, bool inputRising,
                                      const std::vector<std::pair<double, double>>& points, double maxCapacitance,
                                      double slewLimit, const std::string& folder, const std::string& deckName,
                                      bool fineInput = false, const InputShape* shape = nullptr,
                                      bool windowsOnly = false);

// A start short of the rail: the output is held `share` of the swing short of the rail it leaves until time zero,
// when the input ramp passes its first slew threshold, then released, and each point samples the output at its own
// times
struct HeldStart {
    double share = 0.0;
    std::vector<std::vector<double>> times;   // [point][sample], s
};

// One held-start point: the input's threshold crossing (s, absolute) and the output at each sample time, as a share
// of the swing from the rail it leaves
struct HeldResult {
    double inputTime = 0.0;
    std::vector<double> values;
};

// Deck of held-start points of one cell, with its inputs as cellDeck gives them. The output is held by one .ic,
// which no alter can change, so every point must leave the output in the same direction; points of both directions
// are an error.
CellDeck heldDeck(const Bench& bench, const std::vector<DeckPoint>& points, double maxCapacitance, double slewLimit,
                  const HeldStart& held);
std::vector<HeldResult> readHeldDeck(const Bench& bench, const CellDeck& deck, const HeldStart& held,
                                     const std::string& log, const std::string& deckPath);
std::vector<HeldResult> simulateHeld(const Bench& bench, const std::vector<DeckPoint>& points, double maxCapacitance,
                                     double slewLimit, const HeldStart& held, const std::string& folder,
                                     const std::string& deckName);

// Whether an arc and input edge gives a rising output; an arc whose side state does not let the input switch the
// output is an error
bool outputRises(const kit::Cell& cell, const kit::Arc& arc, bool inputRising);

}  // namespace dewl::characterise
