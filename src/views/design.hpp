// Timed design of the written views
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/cells.hpp"

namespace dewl::views {

// A cell with one timed arc from `input` to `output`; every other input is tied to a constant level
struct Instance {
    std::string name;
    std::string cell;
    std::string input;
    std::string inputNet;
    std::string output;
    std::string outputNet;
    std::map<std::string, int> ties;
};

// One edge of a wire, named by the load pin's edge, which is also the driver output's
struct WireEdge {
    double cellDelay = 0.0;   // s, driver input 50 % to driver output 50 %
    double wireDelay = 0.0;   // s, driver output 50 % to load pin 50 %
    double rt = 0.0;          // R_T / R
    double ct = 0.0;          // C_T / C
};

// A wire net from one instance's output to the inputs of its loads
struct Wire {
    std::string name;
    double resistance = 0.0;   // ohm
    double capacitance = 0.0;  // F
    std::string driver;
    std::vector<std::string> loads;
    WireEdge rise;
    WireEdge fall;
};

// Module `top` with input port `in` and the output ports `outputs`
struct Design {
    std::string top;
    std::string program;
    std::vector<Instance> instances;
    std::vector<Wire> wires;
    std::vector<std::string> outputs;
};

// An instance timed from `pin` to the cell's output, its other inputs tied to the side state of that arc in the
// cell catalogue; a pin with no arc, or an input the arc gives no level for, is an error
Instance timedInstance(const std::string& name, const kit::Cell& cell, const std::string& pin,
                       const std::string& inputNet, const std::string& outputNet);

// A design with no wire, an unknown or unconnected instance, or a figure that is not finite and positive where it
// must be is an error naming it
void checkDesign(const Design& design);

// The instance of that name; an unknown name is an error
const Instance& instance(const Design& design, const std::string& name);

}  // namespace dewl::views
