// lpflow cell catalogue
#include "kit/cells.hpp"

#include "util/error.hpp"

namespace dewl::kit {

namespace {

std::vector<PowerPin> primaryPins() {
    return {{"VGND", "primary_ground", false}, {"VNB", "pwell", false}, {"VPB", "nwell", true},
            {"VPWR", "primary_power", true}};
}

std::vector<Cell> makeCells() {
    std::vector<Cell> list;

    // Isolation buffer, output low while SLEEP is high
    Cell isobufsrc;
    isobufsrc.name = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
    isobufsrc.inputs = {"A", "SLEEP"};
    isobufsrc.output = "X";
    isobufsrc.function = "(A&!SLEEP)";
    isobufsrc.powerPins = primaryPins();
    isobufsrc.relatedPower = "VPWR";
    isobufsrc.arcs = {{"A", "X", false, {{"SLEEP", 0}}}, {"SLEEP", "X", true, {{"A", 1}}}};
    list.push_back(isobufsrc);

    // Input isolation, output high while SLEEP is high
    Cell inputiso;
    inputiso.name = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
    inputiso.inputs = {"A", "SLEEP"};
    inputiso.output = "X";
    inputiso.function = "(A) | (SLEEP)";
    inputiso.powerPins = primaryPins();
    inputiso.relatedPower = "VPWR";
    inputiso.arcs = {{"A", "X", false, {{"SLEEP", 0}}}, {"SLEEP", "X", false, {{"A", 0}}}};
    list.push_back(inputiso);

    // Clock inverter on the keep-alive supply KAPWR
    Cell clkinv;
    clkinv.name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
    clkinv.inputs = {"A"};
    clkinv.output = "Y";
    clkinv.function = "(!A)";
    clkinv.powerPins = {{"KAPWR", "backup_power", true}, {"VGND", "primary_ground", false},
                        {"VNB", "pwell", false}, {"VPB", "nwell", true}, {"VPWR", "primary_power", true}};
    clkinv.relatedPower = "KAPWR";
    clkinv.arcs = {{"A", "Y", true, {}}};
    list.push_back(clkinv);

    return list;
}

}  // namespace

const std::vector<Cell>& cells() {
    static const std::vector<Cell> list = makeCells();
    return list;
}

const Cell& cell(const std::string& name) {
    for (const Cell& candidate : cells())
        if (candidate.name == name) return candidate;
    throw Error("cell: unknown cell '" + name + "'");
}

int evaluate(const Cell& cell, const std::map<std::string, int>& inputs) {
    auto level = [&](const std::string& pin) {
        auto found = inputs.find(pin);
        if (found == inputs.end()) throw Error(cell.name + ": no level for input " + pin);
        return found->second != 0;
    };
    if (cell.function == "(A&!SLEEP)") return level("A") && !level("SLEEP");
    if (cell.function == "(A) | (SLEEP)") return level("A") || level("SLEEP");
    if (cell.function == "(!A)") return !level("A");
    throw Error(cell.name + ": function " + cell.function + " cannot be evaluated");
}

}  // namespace dewl::kit
