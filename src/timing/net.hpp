// Net and path timing
#pragma once

#include <string>
#include <vector>

#include "timing/driver_model.hpp"

namespace dewl::timing {

// Load pins lumped at the far end of a net
struct Load {
    std::string cell;
    std::string pin;
    int count = 1;
    double output = -1.0;  // F on these load cells' own output, 0 for an open one; a negative value takes the net's
};

// One driver, one wire of one layer, and its loads
struct NetSpec {
    std::string name;          // for messages and reports
    std::string driver;        // cell name
    std::string relatedPin;    // the driver's switching input
    std::string layer;         // met1 ...
    double lengthUm = 0.0;
    std::vector<Load> loads;
    double inputSlew = 100e-12;  // driver input 20-80 % transition, seconds
    bool inputRising = true;
    double loadOutput = 0.0;     // F on each load cell's own output; 0 takes its receiver tables' smallest load
    double inputTail = 0.0;      // tail ratio of the driver input edge (model::inputTail); 0 takes a straight ramp

    // A line that has not settled from the edge before: its far end and near end short of the rail the edge leaves,
    // as shares of the swing, at `startTime` (s, negative) from the input's 50 % crossing, the driver table's release
    // at this input slew (startRelease). Starts below a millionth of the swing are taken from the rail.
    double startFar = 0.0;
    double startNear = 0.0;
    double startTime = 0.0;
};

// One line solve of an edge: a source behind a resistance into the wire and a far-end load
struct LineDrive {
    double resistance = 0.0;  // ohm
    Source source;            // share of the swing, s from the input's 50 %
    double load = 0.0;        // F at the far end
    double offset = 0.0;      // s added to this solve's own times to place it on the edge's
};

// Figures of one edge, times in seconds from the driver input's 50 % crossing
struct EdgeResult {
    bool inputRising = true;
    bool outputRising = true;
    double cellDelay = 0.0;      // driver input 50 % to driver output 50 %
    double wireDelay = 0.0;      // driver output 50 % to load pin 50 %
    double delay = 0.0;          // driver input 50 % to load pin 50 %
    double slew = 0.0;           // load pin 20-80 %
    double farEndTail = 0.0;     // load pin's crossing of model::tailLevel, of the solve that set it
    double tail = 0.0;           // load pin's tail ratio (model::inputTail), which the next stage takes as its input's
    double split = 0.0;          // load pin's split (model::inputSplit), at which its receiver capacitance was read
    double t09Exact = 0.0;       // far-end step response to 0.9, exact line with R_T and C_T
    double t09Formula = 0.0;     // the same by equation (4)
    double elmore = 0.0;         // Elmore delay of R_T, the line and C_T
    double ceff = 0.0;           // converged effective capacitance
    double driverResistance = 0.0;  // R_T at the input slew, ohm
    double loadCapacitance = 0.0;   // C_L, the load pins' capacitance for this edge, farad
    int iterations = 0;             // Ceff iterations taken
    double receiverLower = 0.0;     // far-end pins' receiver capacitance before the delay threshold, farad
    double receiverUpper = 0.0;     // the same after it, farad
    int receiverIterations = 0;     // far-end slew iterations taken
    double loadOutput = 0.0;        // load cells' own output load at which their receiver tables were read, farad
    Source source;                  // settled source behind R_T, share of the swing, s from the input's 50 %
    LineDrive upperDrive;           // second window's switched source, which sets the slew past the delay threshold
    LineDrive settlingDrive;        // settling resistance's source, which times the far end past the upper threshold
    double upperTime = 0.0;         // load pin's crossing of the upper slew threshold

    // A start short of the rail (see NetSpec): the deficits at the release, the driver's part per unit of the near
    // end's deficit, and the delay and slew the edge would have from the rail
    double release = 0.0;
    double startFar = 0.0;
    double startNear = 0.0;
    LineDrive startDrive;
    double railDelay = 0.0;
    double railSlew = 0.0;
    double railUpper = 0.0;
};

// The line as dewl saw it, and one edge's figures
struct NetResult {
    double wireResistance = 0.0;   // ohm
    double wireCapacitance = 0.0;  // farad
    double loadCapacitance = 0.0;  // farad
    double driverResistance = 0.0; // R_T, ohm
    EdgeResult edge;
};

// A chain of nets, each load driving the next net, and the delay from the first input to the last load pin
struct PathResult {
    std::vector<NetSpec> stages;   // as timed, with each stage's input slew and edge
    std::vector<NetResult> results;
    double delay = 0.0;
    int iterations = 0;            // passes until every inner load output settled
};

// Each inner load output must settle to a relative `tolerance` within `maxIterations` passes, or the path fails
struct PathLimits {
    int maxIterations = 20;
    double tolerance = 1e-3;
};

class Models;

// Time one edge of a net: the driver model at Ceff, then the exact line. The load pins' receiver capacitance before
// the delay threshold sets the delay and the slew up to it, the one after sets the rest of the slew, both looked up
// at the far-end slew and the load cells' own output load. Limits are checked once on the settled slew. Errors name
// the net.
NetResult timeNet(const Models& models, const NetSpec& spec);

// Time a net inside an iteration: its input slew and receiver loads are held on the tables and no axis or limit is
// checked, so that an early guess never refuses the net
NetResult guessNet(const Models& models, const NetSpec& spec);

// Time a path: stage k + 1 takes its input slew and edge from the far end of stage k, and stage k's load pin is read
// at stage k + 1's Ceff. The last stage keeps its own loadOutput.
PathResult timePath(const Models& models, std::vector<NetSpec> stages, const PathLimits& limits = PathLimits{});

}  // namespace dewl::timing
