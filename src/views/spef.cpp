// SPEF writer
#include "views/spef.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "ladder/choice.hpp"
#include "util/error.hpp"

namespace dewl::views {

namespace {

std::string value(double number) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", number);
    return text;
}

}  // namespace

int piStages(const Wire& wire, double tol) {
    if (!(tol > 0.0)) throw Error("views: the REMP tolerance must be positive");
    double best = 0.0;
    for (int stages = 1; stages <= ladder::maxStages; ++stages) {
        ladder::Candidate candidate = ladder::parseCandidate("pi" + std::to_string(stages));
        double worst = std::max(std::fabs(ladder::signedRemp(candidate, wire.rise.rt, wire.rise.ct)),
                                std::fabs(ladder::signedRemp(candidate, wire.fall.rt, wire.fall.ct)));
        if (worst <= tol) return stages;
        best = worst;
    }
    throw Error("views: " + wire.name + " needs more than " + std::to_string(ladder::maxStages) +
                " pi stages for a REMP within " + value(100 * tol) + " % (" + value(100 * best) + " % at " +
                std::to_string(ladder::maxStages) + ")");
}

std::string spefText(const Design& design, double tol) {
    checkDesign(design);
    std::ostringstream out;

    // Header
    out << "*SPEF \"IEEE 1481-1998\"\n"
        << "*DESIGN \"" << design.top << "\"\n"
        << "*DATE \"\"\n"
        << "*VENDOR \"dewl\"\n"
        << "*PROGRAM \"" << design.program << "\"\n"
        << "*VERSION \"1\"\n"
        << "*DESIGN_FLOW \"PIN_CAP NONE\" \"NAME_SCOPE LOCAL\"\n"
        << "*DIVIDER /\n"
        << "*DELIMITER :\n"
        << "*BUS_DELIMITER [ ]\n"
        << "*T_UNIT 1 NS\n"
        << "*C_UNIT 1 FF\n"
        << "*R_UNIT 1 OHM\n"
        << "*L_UNIT 1 HENRY\n\n";

    // Ports
    out << "*PORTS\nin I\n";
    for (const std::string& port : design.outputs) out << port << " O\n";

    // One pi ladder a wire: C/2n at each section end, so the inner nodes carry C/n
    for (const Wire& wire : design.wires) {
        int stages = piStages(wire, tol);
        const Instance& driver = instance(design, wire.driver);
        std::string near = driver.name + ":" + driver.output;
        std::vector<std::string> loadPins;
        for (const std::string& load : wire.loads) {
            const Instance& item = instance(design, load);
            loadPins.push_back(item.name + ":" + item.input);
        }
        std::vector<std::string> nodes = {near};
        for (int k = 1; k < stages; ++k) nodes.push_back(wire.name + ":" + std::to_string(k));
        nodes.push_back(loadPins.size() == 1 ? loadPins.front() : wire.name + ":" + std::to_string(stages));

        double femto = wire.capacitance * 1e15;
        double endCap = femto / (2 * stages);
        out << "\n*D_NET " << wire.name << " " << value(femto) << "\n";
        out << "*CONN\n*I " << near << " O\n";
        for (const std::string& pin : loadPins) out << "*I " << pin << " I\n";

        out << "*CAP\n";
        int index = 0;
        for (size_t k = 0; k < nodes.size(); ++k) {
            bool end = k == 0 || k + 1 == nodes.size();
            out << ++index << " " << nodes[k] << " " << value(end ? endCap : 2 * endCap) << "\n";
        }

        // Several load pins meet at the far node through the net itself, with no resistance of their own
        out << "*RES\n";
        index = 0;
        for (size_t k = 0; k + 1 < nodes.size(); ++k)
            out << ++index << " " << nodes[k] << " " << nodes[k + 1] << " " << value(wire.resistance / stages) << "\n";
        if (loadPins.size() > 1)
            for (const std::string& pin : loadPins) out << ++index << " " << nodes.back() << " " << pin << " 0\n";
        out << "*END\n";
    }
    return out.str();
}

}  // namespace dewl::views
