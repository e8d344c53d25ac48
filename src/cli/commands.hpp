// Command registry
#pragma once

#include <CLI/CLI.hpp>

namespace dewl::cli {

// Each adds its subcommand and the callback that runs it
void addPole(CLI::App& app);
void addLadder(CLI::App& app);
void addTable(CLI::App& app);
void addChar(CLI::App& app);
void addNet(CLI::App& app);
void addPath(CLI::App& app);
void addRing(CLI::App& app);
void addVerify(CLI::App& app);

}  // namespace dewl::cli
