// Transistor-level references
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "line/line.hpp"
#include "spice/ngspice.hpp"

namespace dewl::verify {

// What signoff hands a command bench, read from the environment
struct BenchInputs {
    std::string folder;   // $SIGNOFF_DIR
    std::string netlist;  // $SIGNOFF_NETLIST, the cells as signoff simulates them
    std::string header;   // $SIGNOFF_HEADER, model lines, .temp and .param vdd
    std::string corner;   // $SIGNOFF_CORNER
    double vdd = 0.0;     // the header's .param vdd
};

// Every variable must be set and every file readable, or the bench cannot run
BenchInputs benchInputs();

// The .param vdd of a header's text, or an error naming the file
double headerSupply(const std::string& headerText, const std::string& headerPath);

// Wire per micrometre of one layer at one technology LEF corner (nom, min or max)
struct WirePerUm {
    double resistance = 0.0;   // ohm per um
    double capacitance = 0.0;  // farad per um
};
WirePerUm referenceWire(const std::string& layer, const std::string& rcCorner);

// The technology LEF corner of a signoff corner
std::string rcCornerOf(const std::string& corner);

// How the reference decks place a cell: wrapper subcircuits of decks/ref_cells.sp
struct ReferenceArc {
    std::string cell;
    std::string pin;
    std::string output;
    bool inverting = false;
};
const ReferenceArc& referenceArc(const std::string& cell, const std::string& pin);
bool hasReferenceLoad(const std::string& cell, const std::string& pin);

// Short cell name without the library prefix
std::string shortCellName(const std::string& cell);

// One cell driving its own wire
struct ReferenceStage {
    std::string cell;
    std::string pin;
    std::string layer;
    double lengthUm = 0.0;
};

// Load pins lumped at the far end of the last wire
struct ReferenceLoad {
    std::string cell;
    std::string pin;
    int count = 1;
};

// First cell of a chain's stages and its load cells that the library lacks, or empty when it holds them all
std::string absentCell(const std::vector<ReferenceStage>& stages, const std::vector<std::string>& loads,
                       const std::function<bool(const std::string&)>& present);

// A net (one stage) or a path (a chain of stages) as the reference simulates it
struct ReferenceCase {
    std::string name;
    std::vector<ReferenceStage> stages;
    std::vector<ReferenceLoad> loads;
    double inputSlew = 100e-12;  // driver input 20-80 %
    int sections = 30;           // pi sections per wire, 30 or 60
    double maxStep = 1e-12;      // transient maximum step
    double lumpedPins = 0.0;     // F, a capacitor in place of the load cells when positive
    bool loadOutput = false;     // also measure the first load cell's own output
    double outputLoad = 2e-15;   // F on every load cell's own output (kOutputLoad), 0 for an open output
    bool farTail = false;        // also measure the last far end's crossing of model::tailLevel
};

// Crossings of one input edge, seconds from the input's 50 % point
struct ReferenceEdge {
    bool inputRising = true;
    std::vector<double> cellDelay;  // stage input 50 % to the stage cell's output 50 %
    std::vector<double> arrival;    // path input 50 % to each stage's far end 50 %
    std::vector<double> slew;       // 20-80 % at each stage's far end
    double loadOutput = 0.0;        // path input 50 % to the first load cell's output 50 %, when measured
    double farTailPart = 0.0;       // last far end from its upper slew threshold to model::tailLevel, when measured
    double delay() const { return arrival.back(); }
    double farSlew() const { return slew.back(); }
    double farTail() const { return farTailPart / farSlew(); }  // tail ratio (model::inputTail)
};

struct ReferenceResult {
    std::string deckPath;
    ReferenceEdge rise;
    ReferenceEdge fall;
};

// Output load on every load cell, farads
constexpr double kOutputLoad = 2e-15;

// Fill the ref_net or ref_path deck for a case
std::string referenceDeck(const ReferenceCase& reference, const BenchInputs& inputs, const std::string& templateName);

// Read the figures of a finished run. A missing or non-finite figure is an error naming the deck.
ReferenceResult readReference(const spice::RunOutput& output, const ReferenceCase& reference);

// Write, run and read one case in FOLDER
ReferenceResult runReference(const ReferenceCase& reference, const BenchInputs& inputs,
                             const std::string& templateName, const std::string& folder);

// One edge of a driver model played back in ngspice: its source behind R_T into the reference wire and the
// lumped load pins
struct Playback {
    std::string name;
    bool outputRising = true;
    double driverResistance = 0.0;  // ohm
    line::Pwl source;               // share of the swing, s from the input's 50 %
    std::string layer;
    double lengthUm = 0.0;
    double load = 0.0;              // F
};

// Far-end crossings of a playback in seconds from the input's 50 %, and its 20-80 % slew
struct PlaybackEdge {
    double delay = 0.0;  // 50 %
    double slew = 0.0;
    double lower = 0.0;  // 20 %
    double upper = 0.0;  // 80 %
    double end = 0.0;    // model::tailLevel
};

// Run every playback in one linear deck in FOLDER
std::vector<PlaybackEdge> runPlayback(const std::vector<Playback>& playbacks, const BenchInputs& inputs,
                                      const std::string& folder);

// Read `count` playbacks of a finished run whose sources were shifted by `offset`. A missing or non-finite figure,
// or crossings out of order, is an error naming the deck.
std::vector<PlaybackEdge> readPlayback(const spice::RunOutput& output, size_t count, double offset);

}  // namespace dewl::verify
