// dewl char
#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "char/agreement.hpp"
#include "char/characterise.hpp"
#include "char/driver.hpp"
#include "char/library.hpp"
#include "char/lumped.hpp"
#include "cli/commands.hpp"
#include "kit/cells.hpp"
#include "kit/corner.hpp"
#include "util/error.hpp"
#include "util/progress.hpp"
#include "views/liberty.hpp"

namespace dewl::cli {

namespace {

std::vector<std::string> splitList(const std::string& text) {
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (!item.empty()) items.push_back(item);
    return items;
}

std::string join(const std::vector<std::string>& items) {
    std::string text;
    for (const auto& item : items) text += (text.empty() ? "" : ", ") + item;
    return text;
}

// Add a run's lines to the folder's char.log, when the folder exists
void appendLog(const std::string& folder, const std::string& text) {
    std::error_code code;
    if (!std::filesystem::is_directory(folder, code)) return;
    std::ofstream out(folder + "/char.log", std::ios::app);
    out << text;
}

// Characterise the named cells, fit their drivers and write the library of every cell into the folder
void characteriseInto(const characterise::Options& options, const std::string& command,
                      const std::vector<characterise::CellRecord>& kept, const std::vector<std::string>& carried,
                      Progress& progress) {
    if (!carried.empty())
        progress.say("char: keeping " + std::to_string(carried.size()) + " cells of " + options.out + " as they are: " +
                     join(carried));
    auto result = characterise::characteriseCells(options, progress);

    // Fit the driver models of the named cells on their own Liberty and lumped.json
    std::string scratch = options.out + "/runs/named";
    std::string scratchLiberty = characterise::libertyPath(scratch, result.library.corner);
    views::writeLiberty(scratchLiberty, result.library, command);
    characterise::writeLumpedJson(scratch + "/lumped.json", result.library);
    views::DriverFile drivers = characterise::fitDrivers(scratch + "/lumped.json", scratchLiberty, options.netlistDir,
                                                         options.out, options.corner, options.jobs, progress);

    // Write the library of kept and named cells
    std::vector<characterise::CellRecord> fresh;
    for (const auto& model : result.library.cells) {
        characterise::CellRecord record;
        record.corner = result.library.corner;
        record.vdd = result.library.vdd;
        record.temperature = result.library.temperature;
        record.model = model;
        for (const auto& miss : result.misses)
            if (miss.cell == model.name) record.misses.push_back(miss);
        fresh.push_back(record);
    }
    characterise::LibraryWrite write;
    write.folder = options.out;
    write.command = command;
    write.library = result.library;
    write.cells = characterise::mergeCells(kept, fresh);
    write.carried = carried;
    write.drivers = drivers;
    characterise::writeLibrary(write);
    std::string liberty = characterise::libertyPath(options.out, result.library.corner);
    progress.say("char: wrote " + liberty + " and the driver and cell models in " + options.out + "/drivers and " +
                 options.out + "/cells for " + std::to_string(write.cells.size()) + " cells");

    // Name the remaining misses and the worst of them
    std::string report = options.out + "/misses.txt";
    const characterise::RemainingMiss* worst = characterise::worstMiss(write.cells);
    size_t count = 0;
    for (const auto& record : write.cells) count += record.misses.size();
    if (!worst) {
        progress.say("char: no table interval is predicted to miss (" + report + ")");
    } else {
        std::ostringstream text;
        text.setf(std::ios::fixed);
        text.precision(2);
        text << "char: " << count << " table intervals are predicted to miss after refinement, the worst "
             << characterise::missRatio(*worst) << " times its bound (" << worst->cell << " " << worst->arc << " "
             << worst->table << "); listed in " << report;
        progress.say(text.str());
    }
    progress.say("char: each cell's limits, grid runs, refinement candidates and receiver capacitance, and the "
                 "driver fit's lines per slew, are in " + options.out + "/char.log");
}

}  // namespace

void addChar(CLI::App& app) {
    auto* command = app.add_subcommand("char", "characterise cells into Liberty and driver models");
    auto options = std::make_shared<characterise::Options>();
    auto cellList = std::make_shared<std::string>();
    command->add_option("--cells", *cellList, "cells, comma separated")->required();
    command->add_option("--corner", options->corner, "corner")->capture_default_str();
    auto* directory = command->add_option("--netlist-dir", options->netlistDir, "folder of CELL.spice netlists")
                          ->capture_default_str();
    command->add_option("--netlist", options->netlistFile, "one subcircuit file holding every cell")
        ->excludes(directory);
    command->add_option("--out", options->out, "output folder");
    command->add_option("-j", options->jobs, "parallel ngspice runs")->capture_default_str();
    command->add_option("--rounds", options->rounds, "refinement rounds")->capture_default_str();
    auto agreement = std::make_shared<bool>(false);
    command->add_flag("--agreement", *agreement,
                      "simulate one point on the netlist read here and on $SIGNOFF_NETLIST, and compare");

    command->callback([options, cellList, command, agreement]() {
        options->cells = splitList(*cellList);
        if (options->cells.empty()) throw Error("char: --cells names no cell");
        for (size_t i = 0; i < options->cells.size(); ++i)
            if (std::find(options->cells.begin(), options->cells.begin() + i, options->cells[i]) !=
                options->cells.begin() + i)
                throw Error("char: --cells names " + options->cells[i] + " twice");

        // Netlist agreement, run as a signoff bench
        if (*agreement) {
            const char* signoffFolder = std::getenv("SIGNOFF_DIR");
            std::string folder = signoffFolder && *signoffFolder ? signoffFolder : options->out;
            if (folder.empty()) throw Error("char: --agreement needs $SIGNOFF_DIR or --out");
            int misses = 0;
            for (const auto& cell : options->cells) {
                std::string netlist = options->netlistFile.empty() ? options->netlistDir + "/" + cell + ".spice"
                                                                   : options->netlistFile;
                misses += characterise::runNetlistAgreement(cell, netlist, options->corner, folder + "/" + cell,
                                                            std::cout);
            }
            if (misses) throw Error("char: netlist agreement missed for " + std::to_string(misses) + " cells");
            return;
        }
        if (options->out.empty()) throw Error("char: --out is required");
        if (options->rounds < 0 || options->rounds > 2) throw Error("char: --rounds must be 0, 1 or 2");
        if (!options->netlistFile.empty())
            throw Error("char: the driver fit needs --netlist-dir, since its fit nets read each cell's own file");

        // Name the command in the library's first comment
        std::ostringstream line;
        line << "dewl char --cells " << *cellList << " --corner " << options->corner;
        if (options->netlistFile.empty()) line << " --netlist-dir " << options->netlistDir;
        else line << " --netlist " << options->netlistFile;
        line << " --out " << options->out << " -j " << options->jobs;
        if (command->count("--rounds")) line << " --rounds " << options->rounds;

        // Read the library already in the folder before any run, so a folder that disagrees costs nothing
        const kit::Corner& corner = kit::corner(options->corner);
        for (const auto& cell : options->cells) kit::cell(cell);
        std::vector<characterise::CellRecord> kept =
            characterise::readFolder(options->out, corner.name, options->cells);
        std::vector<std::string> carried;
        for (const auto& record : kept) carried.push_back(record.model.name);

        // Keep this run's detail for char.log, written on success and on failure alike
        std::ostringstream log;
        log << "== " << line.str() << "\n";
        if (!carried.empty()) log << "char: carried over unchanged: " << join(carried) << "\n";
        try {
            Progress progress(std::cout, Progress::isTerminal(1), &log);
            characteriseInto(*options, line.str(), kept, carried, progress);
        } catch (const std::exception& error) {
            log << "char: stopped: " << error.what() << "\n";
            appendLog(options->out, log.str());
            throw;
        }
        appendLog(options->out, log.str());
    });
}

}  // namespace dewl::cli
