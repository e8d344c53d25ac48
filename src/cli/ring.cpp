// dewl ring
#include <algorithm>
#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

#include "char/library.hpp"
#include "cli/commands.hpp"
#include "cli/timing_options.hpp"
#include "kit/corner.hpp"
#include "timing/models.hpp"
#include "timing/ring.hpp"
#include "util/error.hpp"
#include "util/units.hpp"

namespace dewl::cli {

namespace {

struct RingOptions : TimingOptions {
    std::string cell;
    int stages = 0;
    std::string wire;
    std::string cells;
    std::string wires;
    std::string pins;
    std::string tap;
    int tapStage = 0;
};

// Entries of a list, each NAME or NAME*COUNT
std::vector<std::string> expandList(const std::string& text, const std::string& what) {
    std::vector<std::string> items;
    for (const std::string& entry : splitList(text, what)) {
        size_t star = entry.find('*');
        if (star == std::string::npos) {
            items.push_back(entry);
            continue;
        }
        std::string name = entry.substr(0, star);
        std::string count = entry.substr(star + 1);
        if (name.empty() || count.empty() || count.size() > 4 ||
            count.find_first_not_of("0123456789") != std::string::npos || std::stoul(count) < 1 ||
            std::stoul(count) > 1000)
            throw Error(what + ": '" + entry + "' must be written NAME or NAME*COUNT, with COUNT from 1 to 1000");
        items.insert(items.end(), std::stoul(count), name);
    }
    return items;
}

// One entry for every stage, or one per stage
std::vector<std::string> perStage(const std::vector<std::string>& items, size_t stages, const std::string& what) {
    if (items.size() == 1) return std::vector<std::string>(stages, items.front());
    if (items.size() != stages)
        throw Error(what + ": " + std::to_string(stages) + " stages need one entry or " + std::to_string(stages) +
                    ", got " + std::to_string(items.size()));
    return items;
}

void runRing(const RingOptions& options) {
    const kit::Corner& corner = kit::corner(options.corner);

    // Stage cells, by --cell and --stages or by --cells
    std::vector<std::string> cells;
    std::string wireText;
    if (!options.cell.empty() && !options.cells.empty()) throw Error("cells: give --cell or --cells, not both");
    if (!options.cell.empty()) {
        if (options.stages < 1) throw Error("stages: --cell needs --stages, a count of at least 3");
        cells.assign(static_cast<size_t>(options.stages), options.cell);
    } else if (!options.cells.empty()) {
        if (options.stages != 0) throw Error("stages: --cells sets the stage count itself");
        cells = expandList(options.cells, "cells");
    } else {
        throw Error("cells: give --cell with --stages, or --cells");
    }
    if (cells.size() < 3)
        throw Error("stages: " + std::to_string(cells.size()) + " stages, and a ring needs at least three");
    if (!options.wire.empty() && !options.wires.empty()) throw Error("wires: give --wire or --wires, not both");
    if (options.wire.empty() && options.wires.empty()) throw Error("wires: give --wire or --wires");
    std::vector<std::string> wires =
        options.wire.empty() ? perStage(expandList(options.wires, "wires"), cells.size(), "wires")
                             : std::vector<std::string>(cells.size(), options.wire);
    std::vector<std::string> pins = options.pins.empty() ? std::vector<std::string>(cells.size(), "A")
                                                         : perStage(expandList(options.pins, "pins"), cells.size(), "pins");

    // Build the ring, the tap on the last stage unless told
    timing::RingSpec ring;
    for (size_t k = 0; k < cells.size(); ++k) {
        size_t colon = wires[k].find(':');
        if (colon == std::string::npos) throw Error("wires: '" + wires[k] + "' must be written LAYER:LENGTH");
        ring.stages.push_back({cells[k], pins[k], wires[k].substr(0, colon), parseLengthUm(wires[k].substr(colon + 1))});
    }
    double tapOutput = loadOutputOf(options);
    if (!options.tap.empty()) {
        ring.tapCell = options.tap;
        int stage = options.tapStage == 0 ? static_cast<int>(cells.size()) : options.tapStage;
        if (stage < 1 || stage > static_cast<int>(cells.size()))
            throw Error("tap-stage: " + std::to_string(stage) + " is not a stage of this " +
                        std::to_string(cells.size()) + "-stage ring");
        ring.tapStage = static_cast<size_t>(stage - 1);
        ring.tapOutput = tapOutput;
    } else if (options.tapStage != 0 || !options.loadOutput.empty()) {
        throw Error("tap: --tap-stage and --load-output need --tap CELL");
    }

    // Read the models of every cell and check that each was characterised
    std::vector<std::string> names = cells;
    if (!ring.tapCell.empty()) names.push_back(ring.tapCell);
    std::sort(names.begin(), names.end());
    names.erase(std::unique(names.begin(), names.end()), names.end());
    timing::Models models = loadModels(options, corner, names, names);
    std::string library = libraryFolder(options, corner);
    for (const std::string& name : names)
        if (!models.hasCell(name))
            characterise::missingCell(name == ring.tapCell ? "tap" : "cells", name, library, corner.name);

    timing::RingResult result = timing::timeRing(models, ring);

    // Print each stage by its far-end edge
    size_t count = ring.stages.size();
    std::cout << "ring of " << count << " stages (" << result.invertingStages << " inverting), corner " << corner.name
              << "\n";
    if (!ring.tapCell.empty()) {
        const timing::NetSpec& tapped = result.specs[ring.tapStage];
        std::cout << "tap " << ring.tapCell << " " << ring.tapPin << " on stage " << ring.tapStage + 1
                  << "'s far end, its output " << outputText(tapped.loads.back().output, options) << "\n";
    }
    char line[256];
    std::snprintf(line, sizeof line, "\n%-6s %-44s %-14s %10s %10s %10s %10s %10s %10s\n", "stage", "cell", "wire",
                  "rise", "rise slew", "rise start", "fall", "fall slew", "fall start");
    std::cout << line;
    for (size_t k = 0; k < count; ++k) {
        const timing::RingStage& stage = ring.stages[k];
        const timing::EdgeResult& rise = result.farEnd(k, true).edge;
        const timing::EdgeResult& fall = result.farEnd(k, false).edge;
        std::string wire = stage.layer + ":" + number(stage.lengthUm, 0) + "um";
        std::snprintf(line, sizeof line, "%-6zu %-44s %-14s %10s %10s %10s %10s %10s %10s\n", k + 1,
                      (stage.cell + " " + stage.pin).c_str(), wire.c_str(), number(rise.delay * 1e12, 2).c_str(),
                      number(rise.slew * 1e12, 2).c_str(), number(rise.startFar * 100.0, 2).c_str(),
                      number(fall.delay * 1e12, 2).c_str(), number(fall.slew * 1e12, 2).c_str(),
                      number(fall.startFar * 100.0, 2).c_str());
        std::cout << line;
    }
    std::cout << "(delay and slew in ps, by the far end's edge: a stage's delay runs from its cell's input 50 % to the "
                 "next cell's input 50 %, and its start is how far its far end stands from the rail it leaves, in % of "
                 "the swing, when its cell's input begins the edge)\n\n";

    // Print each wire once as dewl reads it from the technology LEF
    std::vector<std::string> printed;
    for (size_t k = 0; k < count; ++k) {
        const timing::NetResult& stage = result.results[k];
        std::string wire = ring.stages[k].layer + ":" + number(ring.stages[k].lengthUm, 0) + "um";
        if (std::find(printed.begin(), printed.end(), wire) != printed.end()) continue;
        printed.push_back(wire);
        std::cout << "wire " << wire << ": R = " << number(stage.wireResistance, 2)
                  << " ohm, C = " << number(stage.wireCapacitance * 1e15, 3) << " fF\n";
    }
    std::cout << "\n";
    std::cout << "iterations = " << result.iterations << "\n";
    std::cout << "period (ps) = " << number(result.period * 1e12, 2) << "\n";
    std::cout << "frequency (MHz) = " << number(1e-6 / result.period, 3) << "\n";
}

}  // namespace

void addRing(CLI::App& app) {
    auto options = std::make_shared<RingOptions>();
    auto* command = app.add_subcommand("ring", "period of a ring oscillator of cells and wires");
    command->add_option("--cell", options->cell, "the cell of every stage");
    command->add_option("--stages", options->stages, "stage count with --cell");
    command->add_option("--wire", options->wire, "LAYER:LENGTH of every stage's wire");
    command->add_option("--cells", options->cells, "cell of each stage, comma separated, NAME*COUNT repeats");
    command->add_option("--wires", options->wires, "LAYER:LENGTH of each stage's wire, comma separated");
    command->add_option("--pins", options->pins, "input pin of each cell in the ring (A)");
    command->add_option("--tap", options->tap, "a cell on one stage's far end that brings the ring out");
    command->add_option("--tap-stage", options->tapStage, "the stage whose far end carries the tap (the last)");
    addTimingOptions(command, *options, "capacitance on the tap cell's own output (2fF), or open, the default");
    command->callback([options]() { runRing(*options); });
}

}  // namespace dewl::cli
