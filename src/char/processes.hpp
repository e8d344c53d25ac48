// ngspice processes of a step
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace dewl::characterise {

// Seconds of one core to load the kit's models in one ngspice process, and per time step of a cell's deck (its run
// over its maximum step), as the grid decks of the three sample cells at tt took them. They only weigh one split of
// a step against another, so no result depends on them.
constexpr double modelLoadSeconds = 8.5;
double stepSeconds(size_t transistors);

// Transistors of a subcircuit's text: its lines that place an X or M device
size_t transistorCount(const std::string& subcircuitText);

// One ngspice process of a step: the group it belongs to and the units it runs, in the group's order, with its
// estimated seconds of one core
struct Process {
    size_t group = 0;
    std::vector<size_t> units;
    double cost = 0.0;
};

// Estimated time of a step whose processes start costliest first, each on the slot that frees first
double stepTime(const std::vector<double>& costs, int slots);

// Processes of a step on `slots` cores. A group is work that may share a process (a cell's arcs and edges), and a
// unit the smallest piece that runs alone (an arc and edge). Each group starts as one process, and the costliest
// process that holds two or more units is split in two, one unit count after another, down to one unit a process.
// The count of processes with the least estimated time is kept, the smallest count among equal times. Every
// process costs `loadCost` beside its units. The processes come costliest first, the order in which they should
// start; a group without units gets none.
std::vector<Process> planProcesses(const std::vector<std::vector<double>>& unitCosts, double loadCost, int slots);

// Folder of each process: its group's folder, numbered from 1 in the order of the processes' first units where the
// group takes more than one
std::vector<std::string> processFolders(const std::vector<Process>& processes,
                                        const std::vector<std::string>& groupFolders);

}  // namespace dewl::characterise
