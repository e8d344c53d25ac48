// Rings against transistor level
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "spice/ngspice.hpp"
#include "timing/ring.hpp"
#include "verify/reference.hpp"

namespace dewl::verify {

// One ring of tests/cases/rings.csv: each stage drives its own wire into the next stage, the last into the first
struct RingCase {
    std::string name;
    std::vector<ReferenceStage> stages;
    std::string tapCell;  // empty for none
    size_t tapStage = 0;  // index of the stage whose far end carries the tap
};

// Read a ring case file. A garbled or missing field, an unknown layer, a cell or pin with no reference wrapper, more
// than one tap in a ring, rows of a ring apart, stages not numbered 1 to N, fewer than three stages or an even count
// of inverting stages is an error naming file and line.
std::vector<RingCase> readRingCases(const std::string& path);

// The ring as dewl times it, the tap's output on the reference's own output load
timing::RingSpec ringSpec(const RingCase& ring);

// Cycles of stage 1's input that the reference measures over
struct RingWindow {
    int skipped = 2;          // rising 50 % crossings left out as start-up
    int cycles = 2;           // whole cycles measured, at least two
    double tolerance = 1e-3;  // share by which the first and last measured cycle may differ
};

// The most transient steps a ring run may take
constexpr double kMaxRingSteps = 200000.0;

// A bound on one stage's delay (s) from the reference wire, generous figures of the stage's cell and a fixed pin
// capacitance for every load pin
double stageDelayBound(const RingCase& ring, size_t stage, const std::string& rcCorner);

// Twice the sum of the stage bounds
double periodBound(const RingCase& ring, const std::string& rcCorner);

// Stop time of the transient: the skipped and measured cycles and one more, each at the period bound
double ringStopTime(const RingCase& ring, const std::string& rcCorner, const RingWindow& window);

// Fill the ref_ring deck. A stop time past kMaxRingSteps steps of 1 ps is an error naming the ring.
std::string ringDeck(const RingCase& ring, const BenchInputs& inputs, const RingWindow& window);

// Crossings of one node on one edge, in any order, s
struct EdgeCrossings {
    std::vector<double> low;     // 20 %
    std::vector<double> middle;  // 50 %
    std::vector<double> high;    // 80 %
};

// One stage's delay and far-end slew picked from crossings
struct StagePick {
    double start = 0.0;   // stage input 50 %
    double end = 0.0;     // next cell's input 50 %
    double early = 0.0;   // the far end's 20 % (rising) or 80 % (falling) crossing before `end`
    double late = 0.0;    // the far end's 80 % (rising) or 20 % (falling) crossing after `end`
    double delay() const { return end - start; }
    double slew() const { return late - early; }
};

// Pick a stage: its input's first 50 % crossing at or after `windowStart`, the far end's first 50 % crossing after
// that, and the far end's 20 % and 80 % crossings nearest on either side of it. A crossing that is missing is an
// error naming `what`.
StagePick pickStage(const EdgeCrossings& input, const EdgeCrossings& farEnd, bool farRising, double windowStart,
                    const std::string& what);

// One ring as simulated
struct RingReference {
    double period = 0.0;       // s, over the measured cycles
    double windowStart = 0.0;  // s, stage 1's input rising 50 % crossings that open and close the window
    double windowEnd = 0.0;
    double firstCycle = 0.0;   // s, the first and last measured cycle
    double lastCycle = 0.0;
    std::vector<double> delay[2];  // by stage, [0] far end rising, [1] falling
    std::vector<double> slew[2];
    std::vector<double> start[2];  // by stage, the share of the swing its far end misses before that edge
};

// Read a finished ring run at supply `vdd` (V). A missing or non-finite figure, a far end that does not swing, or a
// first and last measured cycle that differ by more than the window's tolerance, is an error naming the ring.
RingReference readRingReference(const spice::RunOutput& output, const RingCase& ring, const RingWindow& window,
                                double vdd);

// One ring, predicted and simulated
struct RingComparison {
    std::string ring;
    std::vector<std::string> stages;  // cell, pin and wire of each stage
    std::string tap;                  // tap cell and stage, or empty
    double predictedPeriod = 0.0;
    RingReference reference;
    std::vector<double> predictedDelay[2];
    std::vector<double> predictedSlew[2];
    std::vector<double> predictedStart[2];  // dewl's far end short of the rail at each edge's release
    double runSeconds = 0.0;  // ngspice wall time
    double periodErrorPct() const;
};

// Period error in percent of the reference
double ringPeriodErrorPct(double predicted, double reference);

// Worst period error over the rings; names the ring
double worstPeriodError(const std::vector<RingComparison>& rows, std::string* where = nullptr);

// Stage tables, periods, histograms, misses, the start-up note and the figures
void printRingReport(const std::string& corner, const std::vector<RingComparison>& rows, const RingWindow& window,
                     std::ostream& out);

struct RingOptions {
    std::string cases = "tests/cases/rings.csv";
    std::string models;  // folder of dewl_lpflow_CORNER.lib and drivers/CELL.bin
    int jobs = 2;
};

// The bench. A ring dewl cannot time or a failed run is an error after every ring has been tried.
void runRingBench(const RingOptions& options, std::ostream& out);

}  // namespace dewl::verify
