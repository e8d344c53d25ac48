// dewl path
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

struct PathOptions : TimingOptions, ViewOptions {
    std::string cells;
    std::string wires;
    std::string pins;
    std::string slew = "100ps";
    std::string edge;
};

void runPath(const PathOptions& options) {
    const kit::Corner& corner = kit::corner(options.corner);
    std::vector<std::string> cells = splitList(options.cells, "cells");
    std::vector<std::string> wires = splitList(options.wires, "wires");
    if (cells.size() < 2) throw Error("cells: a path needs at least two cells");
    if (wires.size() != cells.size() - 1)
        throw Error("wires: " + std::to_string(cells.size()) + " cells need " + std::to_string(cells.size() - 1) +
                    " wires, got " + std::to_string(wires.size()));
    std::vector<std::string> pins = options.pins.empty() ? std::vector<std::string>(cells.size(), "A")
                                                         : splitList(options.pins, "pins");
    if (pins.size() != cells.size()) throw Error("pins: one pin per cell is needed");
    double slew = parseTime(options.slew);
    std::vector<bool> edges = {true, false};
    if (options.edge == "rise") edges = {true};
    else if (options.edge == "fall") edges = {false};
    else if (!options.edge.empty()) throw Error("edge: '" + options.edge + "' is neither rise nor fall");
    timing::Models models = loadModels(options, corner, {cells.begin(), cells.end() - 1}, {cells.back()});
    std::string library = libraryFolder(options, corner);
    for (const std::string& name : cells)
        if (!models.hasCell(name)) characterise::missingCell("cells", name, library, corner.name);

    // One net per wire, each cell driving the next
    std::vector<timing::NetSpec> stages;
    for (size_t k = 0; k + 1 < cells.size(); ++k) {
        size_t colon = wires[k].find(':');
        if (colon == std::string::npos) throw Error("wires: '" + wires[k] + "' must be written LAYER:LENGTH");
        timing::NetSpec spec;
        spec.name = "stage " + std::to_string(k + 1);
        spec.driver = cells[k];
        spec.relatedPin = pins[k];
        spec.layer = wires[k].substr(0, colon);
        spec.lengthUm = parseLengthUm(wires[k].substr(colon + 1));
        spec.loads = {{cells[k + 1], pins[k + 1], 1}};
        spec.inputSlew = slew;
        stages.push_back(spec);
    }

    // Put the option's load on the last cell's own output
    stages.back().loadOutput = loadOutputOf(options);

    // Time both input edges, as the views need both, and print those asked for
    std::vector<timing::PathResult> paths;
    for (bool rising : {true, false}) {
        stages.front().inputRising = rising;
        paths.push_back(timing::timePath(models, stages));
    }

    std::cout << "corner " << corner.name << ", input slew " << number(slew * 1e12, 1) << " ps\n";
    for (bool rising : edges) {
        const timing::PathResult& path = paths[rising ? 0 : 1];
        std::cout << "\npath input " << (rising ? "rise" : "fall") << "\n";
        char line[256];
        std::snprintf(line, sizeof line, "%-6s %-40s %-14s %-5s %10s %8s %10s %10s %10s %10s %8s\n", "stage", "driver",
                      "wire", "out", "in slew", "in tail", "cell", "wire", "stage", "far slew", "far tail");
        std::cout << line;
        for (size_t k = 0; k < path.results.size(); ++k) {
            const timing::NetSpec& spec = path.stages[k];
            const timing::EdgeResult& edge = path.results[k].edge;
            std::string wire = spec.layer + ":" + number(spec.lengthUm, 0) + "um";
            std::string tail = spec.inputTail > 0.0 ? number(spec.inputTail, 3) : "ramp";
            std::snprintf(line, sizeof line, "%-6zu %-40s %-14s %-5s %10s %8s %10s %10s %10s %10s %8s\n", k + 1,
                          (spec.driver + " " + spec.relatedPin).c_str(), wire.c_str(),
                          edge.outputRising ? "rise" : "fall", number(spec.inputSlew * 1e12, 2).c_str(), tail.c_str(),
                          number(edge.cellDelay * 1e12, 2).c_str(), number(edge.wireDelay * 1e12, 2).c_str(),
                          number(edge.delay * 1e12, 2).c_str(), number(edge.slew * 1e12, 2).c_str(),
                          number(edge.tail, 3).c_str());
            std::cout << line;
        }
        std::cout << "last load cell output " << outputText(path.results.back().edge.loadOutput, options) << ", "
                  << path.iterations << " passes\n";
        std::cout << "path delay (ps) = " << number(path.delay * 1e12, 2) << "\n";
    }

    // Write the views, each wire's edges by its load pin's edge
    views::Design design;
    design.top = "dewl_path";
    design.program = "dewl path";
    size_t count = cells.size();
    for (size_t k = 0; k < count; ++k) {
        std::string inputNet = k == 0 ? "in" : "wire_" + std::to_string(k);
        std::string outputNet = k + 1 == count ? "out" : "wire_" + std::to_string(k + 1);
        design.instances.push_back(
            views::timedInstance("u_" + std::to_string(k + 1), kit::cell(cells[k]), pins[k], inputNet, outputNet));
    }
    design.outputs = {"out"};
    for (size_t k = 0; k + 1 < count; ++k) {
        const timing::NetResult& first = paths[0].results[k];
        const timing::NetResult& second = paths[1].results[k];
        bool firstRises = first.edge.outputRising;
        design.wires.push_back(viewWire("wire_" + std::to_string(k + 1), "u_" + std::to_string(k + 1),
                                        {"u_" + std::to_string(k + 2)}, firstRises ? first : second,
                                        firstRises ? second : first));
    }
    writeViews(options, design);
}

}  // namespace

void addPath(CLI::App& app) {
    auto options = std::make_shared<PathOptions>();
    auto* command = app.add_subcommand("path", "delay of a chain of cells and wires");
    command->add_option("--cells", options->cells, "cells in order, comma separated")->required();
    command->add_option("--wires", options->wires, "LAYER:LENGTH of each wire, comma separated")->required();
    command->add_option("--pins", options->pins, "input pin of each cell (A,A,A)");
    command->add_option("--slew", options->slew, "first input's 20-80 % transition (100ps)");
    command->add_option("--edge", options->edge, "first input edge, rise or fall (both by default)");
    addTimingOptions(command, *options, "capacitance on the last cell's own output (2fF), or open, the default");
    addViewOptions(command, *options, "build/views/path");
    command->callback([options]() { runPath(*options); });
}

}  // namespace dewl::cli
