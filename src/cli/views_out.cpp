// Views written by the timing commands
#include "cli/views_out.hpp"

#include <iostream>

#include "cli/timing_options.hpp"
#include "util/error.hpp"
#include "util/units.hpp"
#include "views/spef.hpp"
#include "views/written.hpp"

namespace dewl::cli {

void addViewOptions(CLI::App* command, ViewOptions& options, const std::string& folder) {
    options.out = folder;
    command->add_option("--out", options.out, "folder of the Verilog, SPEF and SDF views (" + folder + ")");
    command->add_option("--tol", options.tol, "REMP tolerance of the SPEF pi ladders (3%)");
}

views::Wire viewWire(const std::string& name, const std::string& driver, const std::vector<std::string>& loads,
                     const timing::NetResult& rise, const timing::NetResult& fall) {
    if (!rise.edge.outputRising || fall.edge.outputRising)
        throw Error(name + ": the views need one rising and one falling load-pin edge");
    auto edge = [](const timing::NetResult& result) {
        return views::WireEdge{result.edge.cellDelay, result.edge.wireDelay,
                               result.driverResistance / result.wireResistance,
                               result.loadCapacitance / result.wireCapacitance};
    };
    return views::Wire{name, rise.wireResistance, rise.wireCapacitance, driver, loads, edge(rise), edge(fall)};
}

void writeViews(const ViewOptions& options, const views::Design& design) {
    double tol = parseFraction(options.tol);
    if (!(tol > 0.0)) throw Error("tol: '" + options.tol + "' must be positive");
    std::vector<std::string> paths = views::writeViews(options.out, design, tol);

    std::cout << "\nviews in " << options.out << " (Verilog, SPEF in ns, fF and ohm, SDF in ps):\n";
    for (const std::string& path : paths) std::cout << "  " << path << "\n";
    for (const views::Wire& wire : design.wires)
        std::cout << "  " << wire.name << " as pi" << views::piStages(wire, tol) << ", the fewest stages within "
                  << number(100 * tol, 1) << " % REMP at both edges' R_T and C_T\n";
}

}  // namespace dewl::cli
