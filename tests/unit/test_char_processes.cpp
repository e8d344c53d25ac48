// ngspice process planning tests
#include <cstdio>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "char/driver.hpp"
#include "char/processes.hpp"
#include "util/error.hpp"

using Catch::Matchers::WithinRel;
namespace ch = dewl::characterise;

namespace {

size_t unitCount(const std::vector<ch::Process>& processes) {
    size_t count = 0;
    for (const auto& process : processes) count += process.units.size();
    return count;
}

std::vector<double> costsOf(const std::vector<ch::Process>& processes) {
    std::vector<double> costs;
    for (const auto& process : processes) costs.push_back(process.cost);
    return costs;
}

}  // namespace

TEST_CASE("a step's time puts the costliest process first on the slot that frees first", "[char][processes]") {
    std::printf("processes: step time on two and three slots\n");
    CHECK(ch::stepTime({5, 4, 3}, 2) == 7.0);
    CHECK(ch::stepTime({3, 4, 5}, 2) == 7.0);
    CHECK(ch::stepTime({5, 4, 3}, 3) == 5.0);
    CHECK(ch::stepTime({}, 2) == 0.0);
    CHECK_THROWS_AS(ch::stepTime({1}, 0), dewl::Error);
}

TEST_CASE("one core runs each cell's step in one process", "[char][processes]") {
    std::printf("processes: one slot\n");
    auto processes = ch::planProcesses({{10, 10, 10, 10}, {5, 5}, {}}, 9.0, 1);
    REQUIRE(processes.size() == 2);
    CHECK(processes[0].group == 0);
    CHECK(processes[0].units == std::vector<size_t>{0, 1, 2, 3});
    CHECK(processes[0].cost == 49.0);
    CHECK(processes[1].group == 1);
    CHECK(processes[1].cost == 19.0);
}

TEST_CASE("a cell's step is split while that keeps the slots busy", "[char][processes]") {
    std::printf("processes: three cells on three slots\n");
    // One process per cell leaves two slots idle while the first cell runs
    std::vector<std::vector<double>> costs = {{20, 20, 20, 20}, {8, 8, 8, 8}, {9, 9}};
    CHECK(ch::stepTime({89, 41, 27}, 3) == 89.0);
    auto processes = ch::planProcesses(costs, 9.0, 3);
    CHECK(processes.size() > 3);
    CHECK(processes.size() <= 10);
    CHECK(unitCount(processes) == 10);
    CHECK(ch::stepTime(costsOf(processes), 3) == 68.0);
    size_t first = 0;
    for (const auto& process : processes) first += process.group == 0;
    CHECK(first >= 2);
    for (size_t k = 1; k < processes.size(); ++k) CHECK(processes[k - 1].cost >= processes[k].cost);
}

TEST_CASE("the costlier cell is split whichever order the cells come in", "[char][processes]") {
    std::printf("processes: a split in either order\n");
    // One each takes 21; the costlier split in two takes 16
    auto forward = ch::planProcesses({{10, 10}, {4}}, 1.0, 2);
    auto backward = ch::planProcesses({{4}, {10, 10}}, 1.0, 2);
    REQUIRE(forward.size() == 3);
    REQUIRE(backward.size() == 3);
    CHECK(ch::stepTime(costsOf(forward), 2) == 16.0);
    CHECK(ch::stepTime(costsOf(backward), 2) == 16.0);
    for (const auto& process : forward) CHECK((process.group == 0) == (process.units.size() == 1 && process.cost == 11.0));
    for (const auto& process : backward) CHECK((process.group == 1) == (process.cost == 11.0));
}

TEST_CASE("never more processes than units, and none split when the load outweighs the gain", "[char][processes]") {
    std::printf("processes: many slots, and a dear model load\n");
    auto wide = ch::planProcesses({{20, 20, 20, 20}, {8, 8, 8, 8}, {9, 9}}, 9.0, 32);
    CHECK(wide.size() <= 10);
    CHECK(ch::stepTime(costsOf(wide), 32) == 29.0);
    for (const auto& process : wide)
        if (process.group == 0) CHECK(process.units.size() == 1);

    // A split of the first cell saves 5 of its 16 and costs a load of 6 on the other slot: kept whole
    CHECK(ch::planProcesses({{5, 5}, {4}}, 6.0, 2).size() == 2);
    // A split that saves nothing keeps the fewer processes
    CHECK(ch::planProcesses({{5, 5}, {4}}, 1.0, 2).size() == 2);
    // With a lighter second cell the split pays
    CHECK(ch::planProcesses({{5, 5}, {2}}, 1.0, 2).size() == 3);

    // A plateau: splitting one of two equal cells alone gains nothing, splitting both does
    auto both = ch::planProcesses({{10, 10}, {10, 10}}, 1.0, 4);
    CHECK(both.size() == 4);
    CHECK(ch::stepTime(costsOf(both), 4) == 11.0);
}

TEST_CASE("a garbled plan input fails", "[char][processes]") {
    std::printf("processes: bad slots and costs\n");
    CHECK_THROWS_AS(ch::planProcesses({{1}}, 9.0, 0), dewl::Error);
    CHECK_THROWS_AS(ch::planProcesses({{1, -1}}, 9.0, 2), dewl::Error);
    CHECK_THROWS_AS(ch::planProcesses({{1}}, -9.0, 2), dewl::Error);
}

TEST_CASE("process folders are numbered only where a cell takes more than one", "[char][processes]") {
    std::printf("processes: folders\n");
    std::vector<ch::Process> processes = {{0, {2, 3}, 10}, {1, {0}, 8}, {0, {0, 1}, 7}};
    auto folders = ch::processFolders(processes, {"runs/iso/grid", "runs/inv/grid"});
    CHECK(folders == std::vector<std::string>{"runs/iso/grid_2", "runs/inv/grid", "runs/iso/grid_1"});
    CHECK_THROWS_AS(ch::processFolders({{5, {0}, 1}}, {"runs/iso/grid"}), dewl::Error);
}

TEST_CASE("transistors are counted from a subcircuit's X and M lines", "[char][processes]") {
    std::printf("processes: transistor count\n");
    CHECK(ch::transistorCount(".subckt inv A Y\nX0 Y A VGND VNB nfet\n  M1 Y A VPWR VPB pfet\nCw0 A Y 1e-17\n.ends\n") ==
          2);
    CHECK(ch::stepSeconds(18) > ch::stepSeconds(5));
}

TEST_CASE("a fit-net deck of two arcs reads each run back to its arc", "[fit][processes]") {
    std::printf("fit: a fit-net log of two arcs\n");
    std::vector<ch::FitShare> shares = {{"A", true, 0, 2, 2}, {"SLEEP", false, 3, 4, 2}, {"A", true, 2, 3, 2}};
    std::string log = "fitnet A rise 0 0 1e-10 2e-10 3e-10 4e-10 6e-10\n"
                      "fitnet A rise 0 1 1e-10 2e-10 3e-10 5e-10 7e-10\n"
                      "fitnet A rise 1 0 1e-10 2e-10 3e-10 6e-10 8e-10\n"
                      "fitnet A rise 1 1 1e-10 2e-10 3e-10 7e-10 9e-10\n"
                      "fitnet SLEEP fall 3 0 2e-10 2e-10 3e-10 8e-10 9e-10\n"
                      "fitnet SLEEP fall 3 1 2e-10 2e-10 3e-10 9e-10 1.1e-09\n"
                      "fitnet A rise 2 0 1e-10 2e-10 3e-10 1e-09 1.2e-09\n"
                      "fitnet A rise 2 1 1e-10 2e-10 3e-10 1.1e-09 1.3e-09\n";
    auto timings = ch::readFitLog(log, "fit.sp", shares);
    REQUIRE(timings.size() == 3);
    CHECK_THAT(timings[0][1][1].delay, WithinRel(6e-10, 1e-12));
    CHECK_THAT(timings[1][0][1].delay, WithinRel(7e-10, 1e-12));
    CHECK_THAT(timings[1][0][1].slew, WithinRel(8e-10, 1e-12));
    CHECK_THAT(timings[2][0][0].delay, WithinRel(9e-10, 1e-12));

    // A missing run names the arc, slew and net; a run of no share and a garbled one fail
    auto message = [&](const std::string& text) {
        try {
            ch::readFitLog(text, "fit.sp", shares);
        } catch (const dewl::Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    std::string missing = log;
    missing.erase(missing.find("fitnet SLEEP fall 3 1"), missing.find("fitnet A rise 2 0") - missing.find("fitnet SLEEP fall 3 1"));
    CHECK(message(missing) == "fit.sp: no result for SLEEP fall slew 3 net 1");
    CHECK(message(log + "fitnet SLEEP rise 3 0 1 2 3 4 5\n").find("of no arc, slew and net") != std::string::npos);
    CHECK(message(log + "fitnet A rise 5 0 1 2 3 4 5\n").find("of no arc, slew and net") != std::string::npos);
    CHECK(message(log + "fitnet A rise 0 0 1 2 3 4\n").find("has 8 fields") != std::string::npos);
    CHECK(message(log + "fitnet A rise 0 0 1 2 3 4 x5\n").find("cannot be read") != std::string::npos);
    CHECK(message(log) == "no error");
}
