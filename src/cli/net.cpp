// dewl net
#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

#include "char/library.hpp"
#include "cli/commands.hpp"
#include "cli/timing_options.hpp"
#include "cli/views_out.hpp"
#include "kit/cells.hpp"
#include "kit/corner.hpp"
#include "timing/models.hpp"
#include "timing/net.hpp"
#include "util/error.hpp"
#include "util/units.hpp"

namespace dewl::cli {

namespace {

struct NetOptions : TimingOptions, ViewOptions {
    std::string driver;
    std::string pin = "A";
    std::string layer;
    std::string length;
    std::string load;
    std::string loadPin = "A";
    int loads = 1;
    std::string slew = "100ps";
};

void runNet(const NetOptions& options) {
    const kit::Corner& corner = kit::corner(options.corner);
    double length = parseLengthUm(options.length);
    double slew = parseTime(options.slew);
    if (options.loads < 1) throw Error("loads: the count must be at least 1");
    double loadOutput = loadOutputOf(options);
    timing::Models models = loadModels(options, corner, {options.driver}, {options.load});
    std::string library = libraryFolder(options, corner);
    if (!models.hasCell(options.driver)) characterise::missingCell("driver", options.driver, library, corner.name);
    if (!models.hasCell(options.load)) characterise::missingCell("load", options.load, library, corner.name);
    const kit::Cell& driver = kit::cell(options.driver);
    const kit::Cell& load = kit::cell(options.load);

    timing::NetSpec spec;
    spec.name = driver.name + " " + options.layer + " " + options.length;
    spec.driver = driver.name;
    spec.relatedPin = options.pin;
    spec.layer = options.layer;
    spec.lengthUm = length;
    spec.loads = {{load.name, options.loadPin, options.loads}};
    spec.inputSlew = slew;
    spec.loadOutput = loadOutput;

    // Time the rising, then the falling load-pin edge
    std::vector<timing::NetResult> results;
    for (bool outputRising : {true, false}) {
        bool found = false;
        for (bool inputRising : {true, false}) {
            if (models.driver(driver.name, options.pin, inputRising).outputRising != outputRising) continue;
            spec.inputRising = inputRising;
            results.push_back(timing::timeNet(models, spec));
            found = true;
            break;
        }
        if (!found) throw Error(driver.name + ": no arc from " + options.pin + " gives a " +
                                (outputRising ? "rising" : "falling") + " output");
    }

    const timing::NetResult& first = results.front();
    timing::Thresholds rise = models.thresholds(true);
    std::string delayLabel = number(100 * rise.delay, 0) + " %";
    std::string slewLabel = number(100 * rise.slewLower, 0) + "-" + number(100 * rise.slewUpper, 0) + " %";
    std::cout << driver.name << " " << options.pin << " on " << options.layer << " " << number(length, 1) << " um into "
              << options.loads << " x " << load.name << " " << options.loadPin << "\n"
              << "corner " << corner.name << ", input slew " << number(slew * 1e12, 1) << " ps\n"
              << "load cell output " << outputText(first.edge.loadOutput, options) << "\n"
              << "R = " << number(first.wireResistance, 2) << " ohm, C = " << number(first.wireCapacitance * 1e15, 3)
              << " fF\n\n";

    // One column per load-pin edge
    auto row = [&](const std::string& label, auto value) {
        char text[160];
        std::snprintf(text, sizeof text, "%-26s %12s %12s\n", label.c_str(), value(results[0]).c_str(),
                      value(results[1]).c_str());
        std::cout << text;
    };
    auto edgeName = [](bool rising) { return std::string(rising ? "rise" : "fall"); };
    row("load pin edge", [&](const timing::NetResult& r) { return edgeName(r.edge.outputRising); });
    row("driver input edge", [&](const timing::NetResult& r) { return edgeName(r.edge.inputRising); });
    row("R_T (kohm)", [](const timing::NetResult& r) { return number(r.driverResistance * 1e-3, 3); });
    row("R_T/R", [](const timing::NetResult& r) { return number(r.driverResistance / r.wireResistance, 4); });
    row("C_L (fF)", [](const timing::NetResult& r) { return number(r.loadCapacitance * 1e15, 3); });
    row("C_T/C", [](const timing::NetResult& r) { return number(r.loadCapacitance / r.wireCapacitance, 4); });
    row("Ceff (fF)", [](const timing::NetResult& r) { return number(r.edge.ceff * 1e15, 2); });
    row("delay " + delayLabel + " (ps)", [](const timing::NetResult& r) { return number(r.edge.delay * 1e12, 2); });
    row("  cell (ps)", [](const timing::NetResult& r) { return number(r.edge.cellDelay * 1e12, 2); });
    row("  wire (ps)", [](const timing::NetResult& r) { return number(r.edge.wireDelay * 1e12, 2); });
    row("slew " + slewLabel + " (ps)", [](const timing::NetResult& r) { return number(r.edge.slew * 1e12, 2); });
    row("t0.9 equation (4) (ps)", [](const timing::NetResult& r) { return number(r.edge.t09Formula * 1e12, 2); });
    row("t0.9 exact line (ps)", [](const timing::NetResult& r) { return number(r.edge.t09Exact * 1e12, 2); });
    row("Elmore (ps)", [](const timing::NetResult& r) { return number(r.edge.elmore * 1e12, 2); });

    // Write the views, loads on their own output ports
    views::Design design;
    design.top = "dewl_net";
    design.program = "dewl net";
    design.instances.push_back(views::timedInstance("u_driver", driver, options.pin, "in", "wire_1"));
    std::vector<std::string> loadNames;
    for (int k = 1; k <= options.loads; ++k) {
        std::string index = std::to_string(k);
        design.instances.push_back(
            views::timedInstance("u_load_" + index, load, options.loadPin, "wire_1", "out_" + index));
        loadNames.push_back("u_load_" + index);
        design.outputs.push_back("out_" + index);
    }
    design.wires.push_back(viewWire("wire_1", "u_driver", loadNames, results[0], results[1]));
    writeViews(options, design);
}

}  // namespace

void addNet(CLI::App& app) {
    auto options = std::make_shared<NetOptions>();
    auto* command = app.add_subcommand("net", "delay and slew of one wire between two cells");
    command->add_option("--driver", options->driver, "driving cell")->required();
    command->add_option("--pin", options->pin, "the driver's switching input");
    command->add_option("--layer", options->layer, "routing layer (met1, met2, ...)")->required();
    command->add_option("--length", options->length, "wire length with a unit (1500um, 1.5mm)")->required();
    command->add_option("--load", options->load, "load cell at the far end")->required();
    command->add_option("--loads", options->loads, "number of load pins");
    command->add_option("--load-pin", options->loadPin, "the load cell's input pin");
    command->add_option("--slew", options->slew, "driver input 20-80 % transition (100ps)");
    addTimingOptions(command, *options, "capacitance on each load cell's own output (2fF), or open, the default");
    addViewOptions(command, *options, "build/views/net");
    command->callback([options]() { runNet(*options); });
}

}  // namespace dewl::cli
