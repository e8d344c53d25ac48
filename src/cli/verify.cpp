// dewl verify
#include <iostream>
#include <memory>

#include "cli/commands.hpp"
#include "util/error.hpp"
#include "verify/ladders.hpp"
#include "verify/nets.hpp"
#include "verify/paths.hpp"
#include "verify/poles.hpp"
#include "verify/ring.hpp"
#include "verify/sta.hpp"

namespace dewl::cli {

void addVerify(CLI::App& app) {
    auto* command = app.add_subcommand("verify", "the project's comparisons against independent references");
    command->require_subcommand(1);

    // Held-out nets
    auto nets = std::make_shared<verify::NetsOptions>();
    auto* netsCommand =
        command->add_subcommand("nets", "held-out nets against transistor-level ngspice (a signoff bench)");
    netsCommand->add_option("--cases", nets->cases, "held-out nets")->capture_default_str();
    netsCommand->add_option("--fit-nets", nets->fitNets, "fit nets the held-out set must avoid")
        ->capture_default_str();
    netsCommand->add_option("--lib", nets->models, "folder of the Liberty and driver models (build/lib/CORNER)");
    netsCommand->add_option("-j", nets->jobs, "ngspice runs at once")->capture_default_str()->check(
        CLI::PositiveNumber);
    netsCommand->callback([nets]() { verify::runNetsBench(*nets, std::cout); });

    // Whole paths
    auto paths = std::make_shared<verify::PathsOptions>();
    auto* pathsCommand =
        command->add_subcommand("paths", "whole paths against transistor-level ngspice (a signoff bench)");
    pathsCommand->add_option("--cases", paths->cases, "paths")->capture_default_str();
    pathsCommand->add_option("--lib", paths->models, "folder of the Liberty and driver models (build/lib/CORNER)");
    pathsCommand->add_option("-j", paths->jobs, "ngspice runs at once")->capture_default_str()->check(
        CLI::PositiveNumber);
    pathsCommand->callback([paths]() { verify::runPathsBench(*paths, std::cout); });

    // Whole rings
    auto ring = std::make_shared<verify::RingOptions>();
    auto* ringCommand = command->add_subcommand(
        "ring", "ring periods and stages against transistor-level ngspice of each whole ring (a signoff bench)");
    ringCommand->add_option("--cases", ring->cases, "rings")->capture_default_str();
    ringCommand->add_option("--lib", ring->models, "folder of the Liberty and driver models (build/lib/CORNER)");
    ringCommand->add_option("-j", ring->jobs, "ngspice runs at once")->capture_default_str()->check(
        CLI::PositiveNumber);
    ringCommand->callback([ring]() { verify::runRingBench(*ring, std::cout); });

    // OpenSTA on the written views
    auto sta = std::make_shared<verify::StaOptions>();
    auto* staCommand = command->add_subcommand(
        "sta", "OpenSTA on dewl's Liberty, SPEF and SDF against ngspice and dewl (a signoff bench)");
    staCommand->add_option("--nets", sta->nets, "held-out nets, of which the bench takes one a driver, pin and layer")
        ->capture_default_str();
    staCommand->add_option("--paths", sta->paths, "held-out paths")->capture_default_str();
    staCommand->add_option("--lib", sta->models, "folder of the Liberty and driver models (build/lib/CORNER)");
    staCommand->add_option("--spef-script", sta->spefScript, "OpenSTA script on Liberty, Verilog and SPEF")
        ->capture_default_str();
    staCommand->add_option("--sdf-script", sta->sdfScript, "OpenSTA script on Liberty, Verilog and SDF")
        ->capture_default_str();
    staCommand->add_option("-j", sta->jobs, "ngspice runs at once")->capture_default_str()->check(CLI::PositiveNumber);
    staCommand->callback([sta]() { verify::runStaBench(*sta, std::cout); });

    // Poles of equation (1)
    auto poles = std::make_shared<verify::PolesOptions>();
    auto* polesCommand = command->add_subcommand(
        "poles", "sigma1 against ngspice .pz of the 30-stage pi ladder over the paper's grid (a signoff bench)");
    polesCommand->add_option("--folder", poles->folder, "run folder ($SIGNOFF_DIR, else build/verify-poles)");
    polesCommand->callback([poles]() {
        int status = verify::runPolesBench(*poles);
        if (status != 0) throw CLI::RuntimeError(status);
    });

    // Ladders and the line's step times
    auto ladders = std::make_shared<verify::LaddersOptions>();
    auto* laddersCommand = command->add_subcommand(
        "ladders", "dewl's ladders and the line's step times against ngspice references (a signoff bench)");
    laddersCommand->add_option("--folder", ladders->folder, "run folder ($SIGNOFF_DIR, else build/verify-ladders)");
    laddersCommand->add_option("--paper", ladders->paper, "the fixture of the paper's table 1 (tests/fixtures/paper_table1.txt)");
    laddersCommand->add_option("-j", ladders->jobs, "ngspice runs at once")->capture_default_str()->check(
        CLI::PositiveNumber);
    laddersCommand->callback([ladders]() {
        int status = verify::runLaddersBench(*ladders);
        if (status != 0) throw CLI::RuntimeError(status);
    });
}

}  // namespace dewl::cli
