// Timed design of the written views
#include "views/design.hpp"

#include <cctype>
#include <cmath>
#include <set>

#include "util/error.hpp"

namespace dewl::views {

namespace {

void checkName(const std::string& name, const std::string& what) {
    if (name.empty()) throw Error("views: " + what + " has no name");
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            throw Error("views: " + what + " '" + name + "' is not a plain identifier");
}

void checkEdge(const WireEdge& edge, const std::string& wire, const std::string& label) {
    std::string where = "views: " + wire + " " + label + " ";
    if (!std::isfinite(edge.cellDelay)) throw Error(where + "cell delay is not a number");
    if (!std::isfinite(edge.wireDelay) || edge.wireDelay < 0.0) throw Error(where + "wire delay must be at least 0");
    if (!std::isfinite(edge.rt) || edge.rt < 0.0) throw Error(where + "R_T/R must be at least 0");
    if (!std::isfinite(edge.ct) || edge.ct < 0.0) throw Error(where + "C_T/C must be at least 0");
}

}  // namespace

Instance timedInstance(const std::string& name, const kit::Cell& cell, const std::string& pin,
                       const std::string& inputNet, const std::string& outputNet) {
    for (const kit::Arc& arc : cell.arcs) {
        if (arc.relatedPin != pin || arc.pin != cell.output) continue;
        Instance item{name, cell.name, pin, inputNet, cell.output, outputNet, {}};
        for (const std::string& input : cell.inputs) {
            if (input == pin) continue;
            auto side = arc.sideState.find(input);
            if (side == arc.sideState.end())
                throw Error(cell.name + ": the arc from " + pin + " gives no level for " + input);
            item.ties[input] = side->second;
        }
        return item;
    }
    throw Error(cell.name + ": no arc from " + pin + " to " + cell.output);
}

const Instance& instance(const Design& design, const std::string& name) {
    for (const Instance& item : design.instances)
        if (item.name == name) return item;
    throw Error("views: no instance '" + name + "'");
}

void checkDesign(const Design& design) {
    checkName(design.top, "the module");
    if (design.wires.empty()) throw Error("views: " + design.top + " has no wire");
    if (design.outputs.empty()) throw Error("views: " + design.top + " has no output port");

    // Names
    std::set<std::string> names = {"in"};
    for (const std::string& port : design.outputs) {
        checkName(port, "output port");
        if (!names.insert(port).second) throw Error("views: port '" + port + "' is given twice");
    }
    for (const Instance& item : design.instances) {
        checkName(item.name, "instance");
        checkName(item.cell, "cell of " + item.name);
        checkName(item.input, "input of " + item.name);
        checkName(item.output, "output of " + item.name);
        checkName(item.inputNet, "input net of " + item.name);
        checkName(item.outputNet, "output net of " + item.name);
        for (const auto& [pin, level] : item.ties) {
            checkName(pin, "tied pin of " + item.name);
            if (level != 0 && level != 1) throw Error("views: " + item.name + " " + pin + " must be tied to 0 or 1");
            if (pin == item.input || pin == item.output)
                throw Error("views: " + item.name + " " + pin + " is both timed and tied");
        }
    }

    // Wires
    for (const Wire& wire : design.wires) {
        checkName(wire.name, "wire");
        if (!names.insert(wire.name).second) throw Error("views: net '" + wire.name + "' is given twice");
        if (!std::isfinite(wire.resistance) || wire.resistance <= 0.0)
            throw Error("views: " + wire.name + " resistance must be positive");
        if (!std::isfinite(wire.capacitance) || wire.capacitance <= 0.0)
            throw Error("views: " + wire.name + " capacitance must be positive");
        if (instance(design, wire.driver).outputNet != wire.name)
            throw Error("views: " + wire.driver + " does not drive " + wire.name);
        if (wire.loads.empty()) throw Error("views: " + wire.name + " has no load");
        for (const std::string& load : wire.loads)
            if (instance(design, load).inputNet != wire.name)
                throw Error("views: " + load + " is not loaded by " + wire.name);
        checkEdge(wire.rise, wire.name, "rise");
        checkEdge(wire.fall, wire.name, "fall");
    }

    // Every instance net is the input port, a wire or an output port
    std::set<std::string> outputs(design.outputs.begin(), design.outputs.end());
    for (const Instance& item : design.instances) {
        if (!names.count(item.inputNet) || outputs.count(item.inputNet))
            throw Error("views: " + item.name + " input net '" + item.inputNet + "' is neither in nor a wire");
        if (!names.count(item.outputNet) || item.outputNet == "in")
            throw Error("views: " + item.name + " output net '" + item.outputNet + "' is neither a wire nor an output");
    }
}

}  // namespace dewl::views
