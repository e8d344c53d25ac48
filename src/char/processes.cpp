// ngspice processes of a step
#include "char/processes.hpp"

#include <algorithm>
#include <cctype>
#include <functional>
#include <queue>
#include <sstream>

#include "util/error.hpp"

namespace dewl::characterise {

double stepSeconds(size_t transistors) { return 2.6e-5 + 8.2e-6 * static_cast<double>(transistors); }

size_t transistorCount(const std::string& subcircuitText) {
    std::istringstream lines(subcircuitText);
    std::string line;
    size_t count = 0;
    while (std::getline(lines, line)) {
        size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos) continue;
        char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(line[first])));
        if (kind == 'X' || kind == 'M') ++count;
    }
    return count;
}

double stepTime(const std::vector<double>& costs, int slots) {
    if (slots < 1) throw Error("processes: a step needs one or more slots");
    std::vector<double> order = costs;
    std::stable_sort(order.begin(), order.end(), std::greater<double>());
    std::priority_queue<double, std::vector<double>, std::greater<double>> free;
    for (int k = 0; k < slots; ++k) free.push(0.0);
    double longest = 0.0;
    for (double cost : order) {
        double start = free.top();
        free.pop();
        free.push(start + cost);
        longest = std::max(longest, start + cost);
    }
    return longest;
}

namespace {

double costOf(const std::vector<double>& units, const std::vector<size_t>& indices, double loadCost) {
    double cost = loadCost;
    for (size_t index : indices) cost += units[index];
    return cost;
}

// Two halves of a process of near equal cost, the costliest units placed first, each half in the group's order
std::pair<std::vector<size_t>, std::vector<size_t>> halves(const std::vector<double>& units,
                                                           const std::vector<size_t>& indices) {
    std::vector<size_t> order = indices;
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return units[a] > units[b]; });
    std::vector<size_t> first, second;
    double firstCost = 0.0, secondCost = 0.0;
    for (size_t index : order) {
        if (firstCost <= secondCost) {
            first.push_back(index);
            firstCost += units[index];
        } else {
            second.push_back(index);
            secondCost += units[index];
        }
    }
    std::sort(first.begin(), first.end());
    std::sort(second.begin(), second.end());
    return {first, second};
}

}  // namespace

std::vector<Process> planProcesses(const std::vector<std::vector<double>>& unitCosts, double loadCost, int slots) {
    if (slots < 1) throw Error("processes: a step needs one or more slots");
    if (!(loadCost >= 0.0)) throw Error("processes: the load cost must not be negative");
    for (const auto& group : unitCosts)
        for (double cost : group)
            if (!(cost >= 0.0)) throw Error("processes: a unit's cost must not be negative");

    // Start from one process per group
    std::vector<Process> processes;
    for (size_t g = 0; g < unitCosts.size(); ++g) {
        if (unitCosts[g].empty()) continue;
        Process process;
        process.group = g;
        for (size_t u = 0; u < unitCosts[g].size(); ++u) process.units.push_back(u);
        process.cost = costOf(unitCosts[g], process.units, loadCost);
        processes.push_back(process);
    }
    auto timeOf = [&](const std::vector<Process>& plan) {
        std::vector<double> costs;
        for (const auto& process : plan) costs.push_back(process.cost);
        return stepTime(costs, slots);
    };

    // Split the costliest divisible process, one count after another, and keep the quickest count
    std::vector<Process> best = processes;
    double bestTime = timeOf(processes);
    while (true) {
        size_t pick = processes.size();
        for (size_t k = 0; k < processes.size(); ++k)
            if (processes[k].units.size() >= 2 && (pick == processes.size() || processes[k].cost > processes[pick].cost))
                pick = k;
        if (pick == processes.size()) break;
        const std::vector<double>& units = unitCosts[processes[pick].group];
        auto [first, second] = halves(units, processes[pick].units);
        Process other = processes[pick];
        processes[pick].units = first;
        processes[pick].cost = costOf(units, first, loadCost);
        other.units = second;
        other.cost = costOf(units, second, loadCost);
        processes.insert(processes.begin() + static_cast<long>(pick) + 1, other);
        double time = timeOf(processes);
        if (time < bestTime * (1.0 - 1e-12)) {
            best = processes;
            bestTime = time;
        }
    }

    // Start the costliest first
    std::stable_sort(best.begin(), best.end(), [](const Process& a, const Process& b) { return a.cost > b.cost; });
    return best;
}

std::vector<std::string> processFolders(const std::vector<Process>& processes,
                                        const std::vector<std::string>& groupFolders) {
    std::vector<std::string> folders(processes.size());
    for (size_t g = 0; g < groupFolders.size(); ++g) {
        std::vector<size_t> own;
        for (size_t k = 0; k < processes.size(); ++k)
            if (processes[k].group == g) own.push_back(k);
        std::sort(own.begin(), own.end(),
                  [&](size_t a, size_t b) { return processes[a].units.front() < processes[b].units.front(); });
        for (size_t n = 0; n < own.size(); ++n)
            folders[own[n]] = groupFolders[g] + (own.size() > 1 ? "_" + std::to_string(n + 1) : "");
    }
    for (size_t k = 0; k < processes.size(); ++k)
        if (folders[k].empty()) throw Error("processes: a process belongs to no group");
    return folders;
}

}  // namespace dewl::characterise
