// Held-out nets against transistor level
#pragma once

#include <iosfwd>
#include <functional>
#include <string>
#include <vector>

#include "timing/net.hpp"
#include "verify/reference.hpp"

namespace dewl::timing {
class Models;
}

namespace dewl::verify {

// One row of tests/cases/nets.csv, timed for both input edges
struct HeldOutNet {
    std::string name;
    std::string driver;
    std::string pin;
    std::string layer;
    double lengthUm = 0.0;
    std::vector<timing::Load> loads;
    double inputSlew = 0.0;  // s
    bool nearKnot = false;   // marked as lying near a knot on purpose
    double loadOutput = kOutputLoad;  // F on each load cell's own output, 0 for an open output
};

// The held-out nets that can run on the library as it stands. A net whose driver or a load cell is not in the
// library is left out by name; then a driver whose remaining nets fall short of four nets, all three layers and every
// pin it has an arc from is left out with its nets, by name, since its figures would not cover it.
struct RunnableNets {
    std::vector<HeldOutNet> nets;
    std::vector<std::string> leftOut;   // one line a net or driver, with its reason
};
RunnableNets runnableNets(const std::vector<HeldOutNet>& nets, const std::function<bool(const std::string&)>& present,
                          const std::function<std::vector<std::string>(const std::string&)>& driverPins);

// One row of tests/cases/fit_nets.csv
struct FitNet {
    std::string driver;
    std::string layer;
    double lengthUm = 0.0;
    double load = 0.0;  // F
};

// Rows of a comma-separated case file with their line numbers, skipping lines that start with #. A missing file, a
// header other than HEADER, a row with the wrong number of fields or a file without rows is an error naming the line.
struct CsvRow {
    int line = 0;
    std::vector<std::string> fields;
};
std::vector<CsvRow> readCsv(const std::string& path, const std::vector<std::string>& header);

// A positive number in a case file's field; anything else is an error naming `what`
double positive(const std::string& text, const std::string& what);

// "rise" or "fall"
std::string edgeName(bool inputRising);

// Read a case file. A missing file, a wrong header, a short row or a bad value is an error naming the line.
std::vector<HeldOutNet> readNetCases(const std::string& path);
std::vector<FitNet> readFitNets(const std::string& path);

// Loads written as CELL/PIN*COUNT terms joined by +
std::vector<timing::Load> parseLoads(const std::string& text, const std::string& where);

// Error as a share of the bound max(5 % of the reference, 2 ps)
double errorBound(double reference);
double errorRatio(double predicted, double reference);

// Greatest value seen and what it belongs to, keeping the first of equal values
class Worst {
public:
    void consider(double value, const std::string& what);
    bool empty() const { return !seen_; }
    double value() const;
    const std::string& what() const { return what_; }

private:
    bool seen_ = false;
    double value_ = 0.0;
    std::string what_;
};

// Two capacitances or lengths count as equal within this share of the larger
constexpr double kEqualShare = 0.01;

// A held-out net's wire must lie at least this share of a knot's resistance away from every knot of its driver
constexpr double kKnotShare = 0.10;

// Each driver of the held-out set needs at least this many nets, on every layer and from every pin it has an arc from
constexpr size_t kDriverNets = 4;

// A wire resistance the driver model was fitted at: a knot stored in the model of the net's arc (either edge), or
// the wire of one of the driver's fit nets
struct Knot {
    double resistance = 0.0;  // ohm
    std::string what;
};

// Where a held-out net's wire lies against one knot, as (wire - knot) / knot
struct KnotDistance {
    double wire = 0.0;  // ohm
    Knot knot;
    double share = 0.0;
    std::string describe() const;
};

// Distances from every knot of the net's driver, and the nearest of them. A driver without knots is an error.
std::vector<KnotDistance> knotDistances(const HeldOutNet& net, const std::vector<FitNet>& fitNets,
                                        const timing::Models& models);
KnotDistance nearestKnot(const HeldOutNet& net, const std::vector<FitNet>& fitNets, const timing::Models& models);

// Every way the held-out set breaks its rules against dewl's models and the fit nets, one line each
std::vector<std::string> heldOutBreaches(const std::vector<HeldOutNet>& nets, const std::vector<FitNet>& fitNets,
                                         const timing::Models& models);

// The timing spec of one held-out net and input edge
timing::NetSpec netSpec(const HeldOutNet& net, bool inputRising);

// The reference case of one held-out net
ReferenceCase referenceCase(const HeldOutNet& net);

// One net and input edge, predicted and simulated
struct NetComparison {
    std::string net;
    std::string driver;
    std::string arc;  // A to X
    bool inputRising = true;
    double predictedDelay = 0.0;
    double referenceDelay = 0.0;
    double predictedSlew = 0.0;
    double referenceSlew = 0.0;
    double predictedCellDelay = 0.0;
    double referenceCellDelay = 0.0;
    double playbackDelay = 0.0;  // driver model played back in ngspice
    double playbackSlew = 0.0;
    bool nearKnot = false;  // marked as lying near a knot
    double predictedTail = 0.0;  // tail ratios at the load pin (model::inputTail)
    double referenceTail = 0.0;
    double playbackTail = 0.0;
    double delayRatio() const { return errorRatio(predictedDelay, referenceDelay); }
    double slewRatio() const { return errorRatio(predictedSlew, referenceSlew); }
};

// The line solves of one edge as dewl timed it, in the order it takes them: the first receiver window's source
// behind R_T, the second window's switched source, and the source behind the settling resistance
constexpr size_t kPlaybackParts = 3;
inline constexpr const char* kPlaybackPartNames[kPlaybackParts] = {"first window", "second window", "settling"};
std::vector<Playback> edgePlaybacks(const std::string& name, const timing::EdgeResult& edge, const std::string& layer,
                                    double lengthUm);

// An edge assembled from the playbacks of its parts as dewl assembles its own: the delay and the part below it from
// the first, the part above it from the second, and the far end's time from the upper slew threshold to
// model::tailLevel from the settling part
struct AssembledPlayback {
    double delay = 0.0;
    double slew = 0.0;
    double farEndTail = 0.0;
    double tail = 0.0;  // model::inputTail
};
AssembledPlayback assemblePlayback(const PlaybackEdge& first, const PlaybackEdge& second,
                                   const PlaybackEdge& settling);

// Terms of the error budget that the bench measures, each the largest over what it covers
struct BudgetTerms {
    double crossing = 0.0;     // s, delay change of the first net at a quarter of the maximum step
    double ladder = 0.0;       // share, delay change of the first net from 30 to 60 sections
    Worst driverDelay;         // share, playback against transistor level, with the net and edge that set it
    Worst driverSlew;
    Worst driverTail;
    Worst lineDelay;           // share, dewl's line response against the playback
    Worst lineSlew;
    Worst lineTail;
    double pins = 0.0;         // share, delay change with the load cells of one net lumped as dewl's pin capacitance
    double pinsSlew = 0.0;
    std::string pinsNet;       // the net of largest pin share, where that was measured
};

// The playback terms of the budget over every row
BudgetTerms playbackTerms(const std::vector<NetComparison>& rows);

struct NetsReport {
    std::string corner;
    std::vector<NetComparison> rows;
    BudgetTerms budget;
    bool hasBudget = false;
    std::vector<std::string> nearKnots;  // each marked net with its nearest knot
};

// Table, histograms, misses by cell, arc, net and corner, then budget terms and the two figures unless withheld
void printNetsReport(const NetsReport& report, std::ostream& out, bool withFigures = true);

// Options of dewl verify nets
struct NetsOptions {
    std::string cases = "tests/cases/nets.csv";
    std::string fitNets = "tests/cases/fit_nets.csv";
    std::string models;  // folder of dewl_lpflow_CORNER.lib and drivers/CELL.bin
    int jobs = 2;
};

// The bench: signoff's inputs from the environment, a reference run per net, and the report. A failed run,
// a net dewl cannot time or a breach of the held-out rules is an error.
void runNetsBench(const NetsOptions& options, std::ostream& out);

}  // namespace dewl::verify
