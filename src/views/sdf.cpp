// SDF writer
#include "views/sdf.hpp"

#include <sstream>

#include "util/units.hpp"

namespace dewl::views {

namespace {

std::string triple(double seconds) {
    std::string ps = fixed(seconds * 1e12, 4);
    return "(" + ps + ":" + ps + ":" + ps + ")";
}

}  // namespace

std::string sdfText(const Design& design) {
    checkDesign(design);
    std::ostringstream out;

    // Header
    out << "(DELAYFILE\n"
        << "  (SDFVERSION \"3.0\")\n"
        << "  (DESIGN \"" << design.top << "\")\n"
        << "  (VENDOR \"dewl\")\n"
        << "  (PROGRAM \"" << design.program << "\")\n"
        << "  (DIVIDER /)\n"
        << "  (TIMESCALE 1ps)\n";

    // Wires at the top level
    out << "  (CELL\n    (CELLTYPE \"" << design.top << "\")\n    (INSTANCE)\n    (DELAY\n      (ABSOLUTE\n";
    for (const Wire& wire : design.wires) {
        const Instance& driver = instance(design, wire.driver);
        for (const std::string& load : wire.loads) {
            const Instance& item = instance(design, load);
            out << "        (INTERCONNECT " << driver.name << "/" << driver.output << " " << item.name << "/"
                << item.input << " " << triple(wire.rise.wireDelay) << " " << triple(wire.fall.wireDelay) << ")\n";
        }
    }
    out << "      )\n    )\n  )\n";

    // Driver arcs
    for (const Wire& wire : design.wires) {
        const Instance& driver = instance(design, wire.driver);
        out << "  (CELL\n    (CELLTYPE \"" << driver.cell << "\")\n    (INSTANCE " << driver.name
            << ")\n    (DELAY\n      (ABSOLUTE\n"
            << "        (IOPATH " << driver.input << " " << driver.output << " " << triple(wire.rise.cellDelay) << " "
            << triple(wire.fall.cellDelay) << ")\n"
            << "      )\n    )\n  )\n";
    }
    out << ")\n";
    return out.str();
}

}  // namespace dewl::views
