// Receiver capacitance tests
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "char/characterise.hpp"
#include "kit/cells.hpp"
#include "kit/corner.hpp"
#include "kit/libheader.hpp"
#include "kit/netlist.hpp"
#include "shared.hpp"
#include "spice/ngspice.hpp"
#include "timing/engine.hpp"
#include "timing/models.hpp"
#include "timing/net.hpp"
#include "timing/receiver.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "views/liberty.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using namespace dewl::timing;
namespace ch = dewl::characterise;

namespace {

// Every value differs, the windows shrink as the output load grows, and the second falls then rises with the slew
ReceiverTable unevenTable() {
    return dewl::test::rampReceiver(
        {10e-12, 100e-12, 1e-9}, {0.5e-15, 10e-15, 100e-15},
        {{2.0e-15, 1.8e-15, 1.5e-15}, {2.6e-15, 2.3e-15, 1.9e-15}, {3.5e-15, 3.1e-15, 2.4e-15}},
        {{4.0e-15, 3.6e-15, 2.9e-15}, {3.1e-15, 2.8e-15, 2.2e-15}, {5.2e-15, 4.4e-15, 3.3e-15}});
}

// The same value at every output load
ReceiverTable flatTable(const std::vector<double>& slews, const std::vector<double>& first,
                        const std::vector<double>& second) {
    ReceiverTable table;
    table.slews = slews;
    table.loads = {0.5e-15, 40e-15};
    for (size_t i = 0; i < slews.size(); ++i) {
        table.first.push_back({first[i], first[i]});
        table.second.push_back({second[i], second[i]});
    }
    return table;
}

std::string scratch(const std::string& name, const std::string& text) {
    return dewl::test::scratch("dewl_test_receiver", name, text);
}

ch::LibraryModel smallLibrary() {
    return dewl::test::inverterLibrary(unevenTable(), dewl::test::rampReceiver({10e-12, 100e-12, 1e-9},
                                                       {0.5e-15, 100e-15},
                                                       {{1.5e-15, 1.2e-15}, {1.7e-15, 1.3e-15}, {1.6e-15, 1.1e-15}},
                                                       {{6e-15, 5.1e-15}, {6.5e-15, 5.4e-15}, {7e-15, 5.2e-15}}));
}

// Replace the first `from` after `anchor` in the text
std::string edited(std::string text, const std::string& anchor, const std::string& from, const std::string& to) {
    size_t start = text.find(anchor);
    REQUIRE(start != std::string::npos);
    size_t at = text.find(from, start);
    REQUIRE(at != std::string::npos);
    return text.replace(at, from.size(), to);
}

// A linear driver of 3 kohm behind a ramp, on loads 1 to 40 fF
DriverTable rampDriver(bool outputRising) {
    DriverTable table = dewl::test::bufferTable(outputRising);
    table.slews = {20e-12, 600e-12};
    table.loads = {1e-15, 5e-15, 10e-15, 20e-15, 40e-15};
    table.resistance.assign(2, 3e3);
    for (double slew : table.slews) {
        table.sources.emplace_back();
        for (double load : table.loads) {
            (void)load;
            double rise = slew / 0.6;
            table.sources.back().push_back({{-rise / 2, rise / 2}, {0.0, 1.0}});
        }
    }

    // Give it the same output under a shaped input, as the path iteration here does not test the shape
    dewl::model::recoverWaveforms(table);
    table.shapes = {0.5};
    table.shapedSlews = table.slews;
    table.shapedLoads = table.loads;
    table.shapedWaveforms = {table.waveforms};
    return table;
}

Models receiverModels(const ReceiverTable& rise, const ReceiverTable& fall) {
    auto input = dewl::test::inputPin(3e-15, 3e-15, rise, fall);
    return dewl::test::selfLoadModels(rampDriver(true), rampDriver(false), input, 40e-15, {2.0, 0.02e-15});
}

NetSpec receiverNet() {
    NetSpec spec;
    spec.name = "receiver";
    spec.driver = "driver";
    spec.relatedPin = "A";
    spec.layer = "met1";
    spec.lengthUm = 200;
    spec.loads = {{"driver", "A", 2}};
    spec.inputSlew = 100e-12;
    return spec;
}

}  // namespace

TEST_CASE("receiver tables interpolate off the grid in both axes and in the last intervals", "[receiver]") {
    std::cout << "receiver: interpolation of an uneven two-axis table\n";
    ReceiverTable table = unevenTable();

    // Halfway along the first interval of each axis
    ReceiverValue middle = receiverAt(table, 55e-12, 5.25e-15, 0.5, "uneven");
    CHECK_THAT(middle.first, WithinRel(2.175e-15, 1e-12));
    CHECK_THAT(middle.second, WithinRel(3.375e-15, 1e-12));

    // Two thirds along the last slew interval and three quarters along the last load interval
    ReceiverValue late = receiverAt(table, 700e-12, 77.5e-15, 0.5, "uneven");
    CHECK_THAT(late.first, WithinRel((2.3 / 12 + 1.9 / 4 + 3.1 / 6 + 2.4 / 2) * 1e-15, 1e-12));
    CHECK_THAT(late.second, WithinRel((2.8 / 12 + 2.2 / 4 + 4.4 / 6 + 3.3 / 2) * 1e-15, 1e-12));

    // The first slew interval with the last load interval, and the reverse
    CHECK_THAT(receiverAt(table, 55e-12, 77.5e-15, 0.5, "uneven").first,
               WithinRel((0.125 * 1.8 + 0.375 * 1.5 + 0.125 * 2.3 + 0.375 * 1.9) * 1e-15, 1e-12));
    CHECK_THAT(receiverAt(table, 700e-12, 5.25e-15, 0.5, "uneven").second,
               WithinRel((3.1 / 6 + 2.8 / 6 + 5.2 / 3 + 4.4 / 3) * 1e-15, 1e-12));

    // The far corner and a breakpoint
    ReceiverValue end = receiverAt(table, 1e-9, 100e-15, 0.5, "uneven");
    CHECK_THAT(end.first, WithinRel(2.4e-15, 1e-12));
    CHECK_THAT(end.second, WithinRel(3.3e-15, 1e-12));
    CHECK_THAT(receiverAt(table, 100e-12, 10e-15, 0.5, "uneven").second, WithinRel(2.8e-15, 1e-12));
}

TEST_CASE("receiver tables are never extrapolated and a garbled table fails", "[receiver]") {
    std::cout << "receiver: limits and garbled tables\n";
    ReceiverTable table = unevenTable();
    CHECK_NOTHROW(receiverAt(table, 1e-9 * (1 + 1e-10), 100e-15, 0.5, "uneven"));
    CHECK_THROWS_WITH(receiverAt(table, 1.001e-9, 1e-15, 0.5, "uneven"), ContainsSubstring("slew 1001"));
    CHECK_THROWS_WITH(receiverAt(table, 9.99e-12, 1e-15, 0.5, "uneven"), ContainsSubstring("off the receiver"));
    CHECK_THROWS_WITH(receiverAt(table, 50e-12, 100.1e-15, 0.5, "uneven"), ContainsSubstring("output load 100.1"));
    CHECK_THROWS_WITH(receiverAt(table, 50e-12, 0.499e-15, 0.5, "uneven"), ContainsSubstring("output load"));

    // A guess past either axis end takes the edge of the table
    ReceiverValue past = receiverClamped(table, 2e-9, 300e-15, 0.5, "uneven");
    CHECK_THAT(past.first, WithinRel(2.4e-15, 1e-12));
    CHECK_THAT(past.second, WithinRel(3.3e-15, 1e-12));
    CHECK_THAT(receiverClamped(table, 1e-12, 0.1e-15, 0.5, "uneven").second, WithinRel(4.0e-15, 1e-12));

    ReceiverTable shortRow = table;
    shortRow.second[1].pop_back();
    CHECK_THROWS_WITH(receiverAt(shortRow, 50e-12, 1e-15, 0.5, "short"), ContainsSubstring("row has 2 values"));
    CHECK_THROWS_AS(receiverClamped(shortRow, 50e-12, 1e-15, 0.5, "short"), dewl::Error);
    ReceiverTable fewRows = table;
    fewRows.first.pop_back();
    CHECK_THROWS_WITH(receiverAt(fewRows, 50e-12, 1e-15, 0.5, "rows"), ContainsSubstring("2 rows for 3 slews"));
    ReceiverTable falling = table;
    falling.slews[1] = 5e-12;
    CHECK_THROWS_AS(receiverAt(falling, 50e-12, 1e-15, 0.5, "falling"), dewl::Error);
    ReceiverTable fallingLoads = table;
    fallingLoads.loads[2] = 5e-15;
    CHECK_THROWS_WITH(receiverAt(fallingLoads, 50e-12, 1e-15, 0.5, "loads"), ContainsSubstring("output loads must"));
    ReceiverTable oneLoad = table;
    oneLoad.loads = {0.5e-15};
    for (auto* grid : {&oneLoad.first, &oneLoad.second})
        for (auto& row : *grid) row.resize(1);
    CHECK_THROWS_WITH(receiverAt(oneLoad, 50e-12, 0.5e-15, 0.5, "one load"), ContainsSubstring("two or more output loads"));
    ReceiverTable negative = table;
    negative.first[2][2] = -1e-15;
    CHECK_THROWS_AS(receiverAt(negative, 50e-12, 1e-15, 0.5, "negative"), dewl::Error);
    CHECK_THROWS_AS(receiverAt(ReceiverTable{}, 50e-12, 1e-15, 0.5, "empty"), dewl::Error);
}

TEST_CASE("receiver loads span an open output and the grid from its first load to its last", "[receiver][char]") {
    std::cout << "receiver: loads taken from the grid, after an open output\n";
    std::vector<double> grid = {0.5e-15, 0.6e-15, 1.6e-15, 4e-15, 9e-15, 18e-15, 31e-15, 48e-15, 72e-15, 103e-15, 141e-15};
    std::vector<double> loads = ch::receiverLoads(grid, 6);
    REQUIRE(loads.size() == 7);
    CHECK(loads.front() == 0.0);
    CHECK(loads[1] == grid.front());
    CHECK(loads.back() == grid.back());
    CHECK(loads[3] == grid[4]);
    for (size_t j = 1; j < loads.size(); ++j) CHECK(loads[j] > loads[j - 1]);
    CHECK(ch::receiverLoads({1e-15, 2e-15, 3e-15}, 6).size() == 4);
    CHECK_THROWS_AS(ch::receiverLoads({1e-15}, 6), dewl::Error);
    CHECK_THROWS_AS(ch::receiverLoads(grid, 1), dewl::Error);
    CHECK_THROWS_AS(ch::receiverLoads({0.0, 1e-15, 2e-15}, 3), dewl::Error);
    CHECK(ch::openFirst({2e-15, 5e-15}) == std::vector<double>{0.0, 2e-15, 5e-15});
    CHECK_THROWS_AS(ch::openFirst({}), dewl::Error);
    CHECK_THROWS_AS(ch::openFirst({0.0, 5e-15}), dewl::Error);

    // A heavy output lengthens the grid's step past a fast input ramp, which is then simulated again
    double ramp = 5e-12 / 0.6;
    CHECK_THAT(ch::inputStep(ramp), WithinRel(ramp / 50, 1e-12));
    CHECK_THAT(ch::inputStep(1e-12), WithinRel(0.1e-12, 1e-12));
    CHECK(ch::pointWindow(5e-12, 300e-15, 300e-15, 1.5e-9, 0.6).maxStep > ch::inputStep(ramp));
    CHECK_FALSE(ch::pointWindow(1.5e-9, 300e-15, 300e-15, 1.5e-9, 0.6).maxStep > ch::inputStep(1.5e-9 / 0.6));
}

TEST_CASE("receiver windows follow the header's thresholds for each edge", "[receiver][char]") {
    std::cout << "receiver: windows of uneven thresholds\n";
    dewl::kit::LibertyHeader header;
    header.slewLowerRise = 30;
    header.inputRise = 55;
    header.slewUpperRise = 90;
    header.slewLowerFall = 10;
    header.inputFall = 40;
    header.slewUpperFall = 70;

    // A rising ramp crosses the lower slew threshold first, a falling one the upper
    ch::ReceiverWindows rise = ch::receiverWindows(header, true);
    CHECK_THAT(rise.start, WithinAbs(0.30, 1e-12));
    CHECK_THAT(rise.middle, WithinAbs(0.55, 1e-12));
    CHECK_THAT(rise.end, WithinAbs(0.90, 1e-12));
    ch::ReceiverWindows fall = ch::receiverWindows(header, false);
    CHECK_THAT(fall.start, WithinAbs(0.30, 1e-12));
    CHECK_THAT(fall.middle, WithinAbs(0.60, 1e-12));
    CHECK_THAT(fall.end, WithinAbs(0.90, 1e-12));

    // Charge drawn from a rising source is negative, and either edge gives a positive capacitance
    CHECK_THAT(ch::receiverCapacitance(-1.08e-15, true, 0.54), WithinRel(2e-15, 1e-12));
    CHECK_THAT(ch::receiverCapacitance(1.08e-15, false, 0.54), WithinRel(2e-15, 1e-12));
    CHECK_THROWS_AS(ch::receiverCapacitance(1e-15, true, 0.0), dewl::Error);

    // Thresholds out of order fail
    header.inputRise = 95;
    CHECK_THROWS_AS(ch::receiverWindows(header, true), dewl::Error);
}

TEST_CASE("the far-end slew iteration stops at its count limit", "[receiver]") {
    std::cout << "receiver: fixed point count limit\n";

    // slew = slew / 2 + 50 ps settles on 100 ps from 1 ns, each step halving the distance, and the split follows it
    auto halving = [](const FarEdge& edge) { return FarEdge{0.5 * edge.slew + 50e-12, 0.5 + edge.slew / 1e-9 * 0.1}; };
    SettledSlew settled = settleSlew(halving, {1e-9, 0.5}, ReceiverLimits{}, "halving");
    CHECK_THAT(settled.slew, WithinRel(100e-12, 1e-3));
    CHECK_THAT(settled.split, WithinRel(0.51, 1e-3));
    std::cout << "receiver: settled in " << settled.iterations << " iterations\n";

    // Exactly the iterations it needs pass, one fewer fails
    int needed = settled.iterations;
    CHECK_NOTHROW(settleSlew(halving, {1e-9, 0.5}, ReceiverLimits{needed, 1e-4}, "halving"));
    CHECK_THROWS_WITH(settleSlew(halving, {1e-9, 0.5}, ReceiverLimits{needed - 1, 1e-4}, "halving"),
                      ContainsSubstring("did not settle"));

    // A slew that swings between two values never settles, and neither does a split with a settled slew
    auto swinging = [](const FarEdge& edge) { return FarEdge{edge.slew > 150e-12 ? 100e-12 : 200e-12, 0.5}; };
    CHECK_THROWS_WITH(settleSlew(swinging, {100e-12, 0.5}, ReceiverLimits{}, "swinging"),
                      ContainsSubstring("did not settle"));
    auto splitSwing = [](const FarEdge& edge) { return FarEdge{100e-12, edge.split > 0.55 ? 0.5 : 0.6}; };
    CHECK_THROWS_WITH(settleSlew(splitSwing, {100e-12, 0.5}, ReceiverLimits{}, "split"),
                      ContainsSubstring("did not settle"));
    CHECK_THROWS_AS(settleSlew(halving, {0.0, 0.5}, ReceiverLimits{}, "zero"), dewl::Error);
    auto outside = [](const FarEdge&) { return FarEdge{100e-12, 1.0}; };
    CHECK_THROWS_WITH(settleSlew(outside, {100e-12, 0.5}, ReceiverLimits{}, "outside"), ContainsSubstring("split"));
}

TEST_CASE("the Liberty writer and reader agree on receiver tables", "[receiver][liberty]") {
    std::cout << "receiver: write and read back\n";
    std::string text = dewl::views::libertyText(smallLibrary(), "dewl char --cells test");
    CHECK(text.find("receiver_capacitance () {") != std::string::npos);
    CHECK(text.find("variable_1 : input_net_transition;") != std::string::npos);
    auto pins = dewl::views::readLibertyPins(scratch("receiver.lib", text));
    const auto& a = pins.at("sky130_fd_sc_hd__lpflow_clkinvkapwr_2").at("A");
    CHECK(text.find("variable_2 : total_output_net_capacitance;") != std::string::npos);
    ReceiverTable expected = unevenTable();
    REQUIRE(a.receiverRise.slews.size() == 3);
    REQUIRE(a.receiverRise.loads.size() == 3);
    for (size_t i = 0; i < 3; ++i) {
        CHECK_THAT(a.receiverRise.slews[i], WithinRel(expected.slews[i], 1e-6));
        CHECK_THAT(a.receiverRise.loads[i], WithinRel(expected.loads[i], 1e-6));
        for (size_t j = 0; j < 3; ++j) {
            CHECK_THAT(a.receiverRise.first[i][j], WithinRel(expected.first[i][j], 1e-6));
            CHECK_THAT(a.receiverRise.second[i][j], WithinRel(expected.second[i][j], 1e-6));
        }
    }

    // The falling tables are not the rising ones
    REQUIRE(a.receiverFall.loads.size() == 2);
    CHECK_THAT(a.receiverFall.first[1][1], WithinRel(1.3e-15, 1e-6));
    CHECK_THAT(a.receiverFall.second[2][0], WithinRel(7e-15, 1e-6));
}

TEST_CASE("a missing or garbled receiver table fails", "[receiver][liberty]") {
    std::cout << "receiver: missing and garbled tables in Liberty\n";
    std::string good = dewl::views::libertyText(smallLibrary(), "dewl char --cells test");
    using dewl::views::readLibertyPins;

    std::string missing = edited(good, "receiver_capacitance2_fall", "receiver_capacitance2_fall", "receiver_capacitance3_fall");
    CHECK_THROWS_WITH(readLibertyPins(scratch("missing.lib", missing)), ContainsSubstring("receiver_capacitance2_fall"));

    std::string word = edited(good, "receiver_capacitance1_rise", "values (\"", "values (\"abc, ");
    CHECK_THROWS_WITH(readLibertyPins(scratch("word.lib", word)), ContainsSubstring("not a number"));

    std::string extra = edited(good, "receiver_capacitance1_fall", "values (\"", "values (\"0.001, ");
    CHECK_THROWS_AS(readLibertyPins(scratch("extra.lib", extra)), dewl::Error);

    std::string axis = edited(good, "receiver_capacitance2_rise", "index_1 (\"0.01", "index_1 (\"0.02");
    CHECK_THROWS_WITH(readLibertyPins(scratch("axis.lib", axis)), ContainsSubstring("different index_1"));

    std::string noIndex = edited(good, "receiver_capacitance1_rise", "index_1", "index_9");
    CHECK_THROWS_WITH(readLibertyPins(scratch("noindex.lib", noIndex)), ContainsSubstring("no index_1"));

    // A table over the input slew alone is refused, as is one whose load axes differ between windows
    std::string oneAxis = edited(good, "receiver_capacitance1_fall (", "index_2", "index_7");
    CHECK_THROWS_WITH(readLibertyPins(scratch("oneaxis.lib", oneAxis)), ContainsSubstring("no index_2"));
    std::string loads = edited(good, "receiver_capacitance2_rise", "index_2 (\"0.0005", "index_2 (\"0.0006");
    CHECK_THROWS_WITH(readLibertyPins(scratch("loads.lib", loads)), ContainsSubstring("different index_2"));
    std::string row = edited(good, "receiver_capacitance2_fall", "values (\"", "values (\"0.001, ");
    CHECK_THROWS_WITH(readLibertyPins(scratch("row.lib", row)), ContainsSubstring("7 values for 3 slews by 2"));

    // A pin without a receiver group reads, but timing a load on it fails
    Models models = receiverModels({}, {});
    CHECK_THROWS_WITH(timeNet(models, receiverNet()), ContainsSubstring("receiver_capacitance1"));
}

TEST_CASE("a net takes its delay from the first window and its slew from both", "[receiver][net]") {
    std::cout << "receiver: delay and slew of a net with unequal windows\n";
    ReceiverTable rise = flatTable({5e-12, 2e-9}, {1e-15, 1e-15}, {6e-15, 6e-15});
    ReceiverTable fall = flatTable({5e-12, 2e-9}, {2e-15, 2e-15}, {3e-15, 3e-15});
    Models models = receiverModels(rise, fall);
    NetSpec spec = receiverNet();
    NetResult net = timeNet(models, spec);

    // The delay is that of the two pins at 1 fF each
    const DriverTable& table = models.driver("driver", "A", true);
    Wire small{400.0, 4e-15, 2e-15};
    Wire large{400.0, 4e-15, 12e-15};
    EdgeResult lower = timeEdge(table, 100e-12, small, Thresholds{}, CeffLimits{}, "small");
    EdgeResult upper = timeEdge(table, 100e-12, large, Thresholds{}, CeffLimits{}, "large");
    CHECK_THAT(net.edge.delay, WithinRel(lower.delay, 1e-9));
    CHECK_THAT(net.edge.receiverLower, WithinRel(2e-15, 1e-12));
    CHECK_THAT(net.edge.receiverUpper, WithinRel(12e-15, 1e-12));

    // The slew passes both lumped slews, because the larger load starts at the smaller one's earlier 50 % crossing
    // while the ramp is still rising
    CHECK(net.edge.slew > lower.slew);
    CHECK(net.edge.slew > upper.slew);
    std::cout << "receiver: slew " << net.edge.slew * 1e12 << " ps past " << lower.slew * 1e12 << " and "
              << upper.slew * 1e12 << " ps\n";

    // Falling output takes the falling tables
    spec.inputRising = false;
    CHECK_THAT(timeNet(models, spec).edge.receiverLower, WithinRel(4e-15, 1e-12));
}

namespace {

// Compare clkinvkapwr_2 A rising against the pin current copied into an integrator, under a ramp or the shaped input
void compareWithIntegrator(double slew, double load, bool fineInput, const std::string& folder,
                           const ch::InputShape* shape = nullptr, bool againstWhole = false) {
    std::cout << "receiver: clkinvkapwr_2 A rising at " << slew * 1e12 << " ps" << (shape ? " shaped" : "")
              << ", output on " << load * 1e15 << " fF, against a charge integrator\n";
    const std::string cellName = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
    std::string netlist = std::string(DEWL_SOURCE_DIR) + "/build/extracted/" + cellName + ".spice";
    REQUIRE(std::filesystem::exists(netlist));
    const dewl::kit::Corner& corner = dewl::kit::corner("tt");

    // The characterisation run and its two windows
    ch::Bench bench;
    bench.cell = &dewl::kit::cell(cellName);
    bench.subcircuit = dewl::kit::readSubcircuit(netlist, cellName);
    bench.corner = &corner;
    bench.header = dewl::kit::readLibertyHeader(dewl::kit::kitLibertyPath(corner));
    bench.vdd = corner.vdd;
    auto points = ch::simulateEdge(bench, bench.cell->arcs.front(), true, {{slew, load}}, 400e-15, 1.5e-9,
                                   "build-test/" + folder + "/char", "char_receiver", fineInput, shape, true);

    // A run for the windows alone stops early, so check it against the whole run of the same point
    if (againstWhole) {
        auto whole = ch::simulateEdge(bench, bench.cell->arcs.front(), true, {{slew, load}}, 400e-15, 1.5e-9,
                                      "build-test/" + folder + "/whole", "char_receiver", fineInput, shape);
        CHECK_THAT(points.front().firstCharge, WithinRel(whole.front().firstCharge, 0.002));
        CHECK_THAT(points.front().secondCharge, WithinRel(whole.front().secondCharge, 0.002));
        CHECK(points.front().stop < whole.front().stop);
    }
    ch::ReceiverWindows windows = ch::receiverWindows(bench.header, true);
    double first = ch::receiverCapacitance(points.front().firstCharge, true,
                                           (windows.middle - windows.start) * corner.vdd);
    double second = ch::receiverCapacitance(points.front().secondCharge, true,
                                            (windows.end - windows.middle) * corner.vdd);

    // The pin current copied into a 1 pF integrator, read where the pin crosses 20, 50 and 80 % of its swing
    double ramp = slew / 0.6;
    std::string input = "0 0 100p 0 " + dewl::spice::number(100e-12 + ramp) + " {vdd}";
    if (shape) {
        input = "0 0";
        for (size_t k = 0; k < shape->times.size(); ++k)
            input += " " + dewl::spice::number(100e-12 + slew * shape->times[k]) + " " +
                     dewl::spice::number(corner.vdd * shape->values[k]);
    }
    std::string deck = "* receiver capacitance check of " + cellName + "\n" + dewl::kit::modelHeader(corner) +
                       bench.subcircuit.text + "\nVsupply vdd 0 {vdd}\n" + "Vin source 0 PWL(" + input + ")\n" +
                       "Vsense source a 0\nFcopy 0 charge Vsense 1\nCcharge charge 0 1p\nRcharge charge 0 1e15\n" +
                       "Xdut a vdd 0 0 vdd vdd y " + cellName + "\nCload y 0 " + dewl::spice::number(load) + "\n" +
                       ".control\nset num_threads=1\ntran 0.1p 1.5n\n" +
                       "meas tran qlow find v(charge) when v(a)=0.36 rise=1\n" +
                       "meas tran qhalf find v(charge) when v(a)=0.9 rise=1\n" +
                       "meas tran qhigh find v(charge) when v(a)=1.44 rise=1\n" +
                       ".endc\n.end\n";
    auto output = dewl::spice::run("build-test/" + folder + "/hand", "hand", deck);
    auto values = dewl::spice::figures(output);
    double handFirst = (values.at("qhalf") - values.at("qlow")) * 1e-12 / 0.54;
    double handSecond = (values.at("qhigh") - values.at("qhalf")) * 1e-12 / 0.54;
    std::cout << "receiver: first window " << first * 1e15 << " fF against " << handFirst * 1e15
              << " fF, second window " << second * 1e15 << " fF against " << handSecond * 1e15 << " fF\n";
    CHECK_THAT(first, WithinRel(handFirst, 0.02));
    CHECK_THAT(second, WithinRel(handSecond, 0.02));
}

}  // namespace

TEST_CASE("a receiver value agrees with a second simulation", "[receiver][ngspice]") {
    compareWithIntegrator(150e-12, 0.5e-15, false, "receiver");
}

TEST_CASE("a fast input into a heavily loaded cell agrees with a second simulation", "[receiver][ngspice]") {
    compareWithIntegrator(20e-12, 100e-15, true, "receiver_heavy", nullptr, true);
}

TEST_CASE("the shaped input's windows at an open output agree with a second simulation", "[receiver][ngspice]") {
    ch::InputShape shape = ch::lineShape(0.01, 0.2, 0.8);
    compareWithIntegrator(100e-12, 0.0, true, "receiver_shaped_open", &shape);
}

TEST_CASE("load pins are read at their own output load", "[receiver][net]") {
    std::cout << "receiver: lookup at the load cell's output load\n";
    ReceiverTable rise = dewl::test::rampReceiver({5e-12, 2e-9}, {0.5e-15, 40e-15}, {{2e-15, 1e-15}, {2e-15, 1e-15}},
                                                  {{5e-15, 3e-15}, {5e-15, 3e-15}});
    Models models = receiverModels(rise, rise);
    NetSpec spec = receiverNet();

    // The smallest load by default, then the largest and one between
    NetResult light = timeNet(models, spec);
    CHECK_THAT(light.edge.loadOutput, WithinRel(0.5e-15, 1e-12));
    CHECK_THAT(light.edge.receiverLower, WithinRel(4e-15, 1e-12));
    spec.loadOutput = 40e-15;
    NetResult heavy = timeNet(models, spec);
    CHECK_THAT(heavy.edge.receiverLower, WithinRel(2e-15, 1e-12));
    CHECK_THAT(heavy.edge.receiverUpper, WithinRel(6e-15, 1e-12));
    CHECK(heavy.edge.delay < light.edge.delay);
    spec.loadOutput = 20.25e-15;
    CHECK_THAT(timeNet(models, spec).edge.receiverLower, WithinRel(3e-15, 1e-12));
    std::cout << "receiver: delay " << light.edge.delay * 1e12 << " ps at 0.5 fF, " << heavy.edge.delay * 1e12
              << " ps at 40 fF\n";

    // A load past the axis or below zero fails
    spec.loadOutput = 40.1e-15;
    CHECK_THROWS_WITH(timeNet(models, spec), ContainsSubstring("output load 40.1"));
    spec.loadOutput = -1e-15;
    CHECK_THROWS_WITH(timeNet(models, spec), ContainsSubstring("must not be negative"));
}

TEST_CASE("eight loads just inside max_capacitance time although an early guess lies past it", "[receiver][net]") {
    std::cout << "receiver: eight loads at the load limit\n";

    // 3 fF pins whose second window is 4.5 fF at fast slews and 2.5 fF from 60 ps on
    ReceiverTable table = flatTable({5e-12, 20e-12, 60e-12, 2e-9}, {2.5e-15, 2.5e-15, 2e-15, 2e-15},
                                    {4.5e-15, 4.5e-15, 2.5e-15, 2.5e-15});
    Models models = receiverModels(table, table);
    NetSpec spec = receiverNet();
    spec.loads = {{"driver", "A", 8}};
    spec.inputSlew = 20e-12;
    double limitLength = (40e-15 - 24e-15) / 0.02e-15;

    // The first guess, at the input slew, puts 52 fF on a driver characterised to 40 fF
    const DriverTable& driver = models.driver("driver", "A", true);
    Wire guess{2.0 * limitLength, 0.02e-15 * limitLength, 36e-15};
    CHECK_THROWS_WITH(timeEdge(driver, 20e-12, guess, Thresholds{}, CeffLimits{}, "guess"),
                      ContainsSubstring("characterised load limit"));

    // Just inside the limit times, just past it fails on the pins' own capacitance
    spec.lengthUm = limitLength * 0.999;
    NetResult inside = timeNet(models, spec);
    CHECK(inside.edge.slew > 60e-12);
    CHECK_THAT(inside.edge.receiverUpper, WithinRel(20e-15, 1e-9));
    std::cout << "receiver: settled far-end slew " << inside.edge.slew * 1e12 << " ps\n";
    spec.lengthUm = limitLength * 1.001;
    CHECK_THROWS_WITH(timeNet(models, spec), ContainsSubstring("max_capacitance"));

    // A settled second window past the driver's loads times, because only its Ceff is read from the driver table
    ReceiverTable large = flatTable({5e-12, 2e-9}, {2.5e-15, 2.5e-15}, {4.5e-15, 4.5e-15});
    Models heavy = receiverModels(large, large);
    spec.lengthUm = limitLength * 0.999;
    NetResult wide = timeNet(heavy, spec);
    CHECK_THAT(wide.edge.receiverUpper, WithinRel(36e-15, 1e-9));
    CHECK(wide.edge.slew > inside.edge.slew);

    // A short wire whose second window's own Ceff passes the driver's loads fails on the settled value
    ReceiverTable huge = flatTable({5e-12, 2e-9}, {2.5e-15, 2.5e-15}, {9e-15, 9e-15});
    Models heavier = receiverModels(huge, huge);
    spec.lengthUm = 100;
    CHECK_THROWS_WITH(timeNet(heavier, spec), ContainsSubstring("net receiver: Ceff"));
}

TEST_CASE("a path reads each load pin at the next stage's Ceff within its count limit", "[receiver][net]") {
    std::cout << "receiver: path fixed point and its count limit\n";
    ReceiverTable table = dewl::test::rampReceiver({5e-12, 2e-9}, {0.5e-15, 40e-15}, {{3e-15, 1e-15}, {3.2e-15, 1.1e-15}},
                                                   {{6e-15, 2e-15}, {6.5e-15, 2.2e-15}});
    Models models = receiverModels(table, table);
    std::vector<NetSpec> stages = {receiverNet(), receiverNet()};
    stages[0].lengthUm = 600;
    stages[0].loads = {{"driver", "A", 1}};
    stages[1].lengthUm = 300;
    stages[1].loads = {{"driver", "A", 1}};

    // The inner load is read at the next stage's Ceff, the last at the smallest load
    PathResult path = timePath(models, stages);
    REQUIRE(path.results.size() == 2);
    CHECK(path.iterations >= 2);
    CHECK_THAT(path.results[0].edge.loadOutput, WithinRel(path.results[1].edge.ceff, 1e-3));
    CHECK_THAT(path.results[1].edge.loadOutput, WithinRel(0.5e-15, 1e-12));
    std::cout << "receiver: settled in " << path.iterations << " passes, inner load output "
              << path.results[0].edge.loadOutput * 1e15 << " fF\n";

    // Exactly the passes it needs pass, one fewer fails
    CHECK_NOTHROW(timePath(models, stages, PathLimits{path.iterations, 1e-3}));
    CHECK_THROWS_WITH(timePath(models, stages, PathLimits{path.iterations - 1, 1e-3}),
                      ContainsSubstring("did not settle"));
    CHECK_THROWS_AS(timePath(models, stages, PathLimits{0, 1e-3}), dewl::Error);

    // The last stage keeps its own output load
    stages[1].loadOutput = 30e-15;
    CHECK_THAT(timePath(models, stages).results[1].edge.loadOutput, WithinRel(30e-15, 1e-12));
}

namespace {

// Far-end 20-80 % slew of a ramp behind R_T into a 20-section pi line whose far-end capacitance steps from `below`
// to `above` at half the swing, by trapezoidal steps of 0.02 ps
double switchedLadderSlew(double driverResistance, double rampSlew, const Wire& wire, double below, double above) {
    const int sections = 20;
    const int nodes = sections + 1;
    const double step = 0.02e-12;
    double rise = rampSlew / 0.6;
    double conductance = sections / wire.resistance;
    auto source = [&](double t) { return std::clamp(t / rise, 0.0, 1.0); };

    // Trapezoidal rule: (C/h + G/2) v' = (C/h - G/2) v + (b + b')/2, tridiagonal in G
    std::vector<double> v(nodes, 0.0), diagonal(nodes), rhs(nodes), upper(nodes), solved(nodes);
    std::vector<double> crossings;
    const double levels[] = {0.2, 0.5, 0.8};
    double t = 0.0;
    for (int k = 0; k < 200000 && crossings.size() < 3; ++k) {
        double load = v.back() < 0.5 ? below : above;
        for (int i = 0; i < nodes; ++i) {
            double cap = wire.capacitance / sections * (i == 0 || i == sections ? 0.5 : 1.0);
            if (i == sections) cap += load;
            double g = (i > 0 ? conductance : 0.0) + (i < sections ? conductance : 0.0);
            if (i == 0) g += 1 / driverResistance;
            diagonal[i] = cap / step + g / 2;
            double flow = -g * v[i];
            if (i > 0) flow += conductance * v[i - 1];
            if (i < sections) flow += conductance * v[i + 1];
            rhs[i] = cap / step * v[i] + flow / 2;
        }
        rhs[0] += (source(t) + source(t + step)) / 2 / driverResistance;

        // Solve by the Thomas algorithm, off-diagonals -G/2
        double off = -conductance / 2;
        upper[0] = off / diagonal[0];
        solved[0] = rhs[0] / diagonal[0];
        for (int i = 1; i < nodes; ++i) {
            double pivot = diagonal[i] - off * upper[i - 1];
            upper[i] = off / pivot;
            solved[i] = (rhs[i] - off * solved[i - 1]) / pivot;
        }
        for (int i = nodes - 2; i >= 0; --i) solved[i] -= upper[i] * solved[i + 1];

        // Record crossings of the far end
        double before = v.back();
        v = solved;
        t += step;
        while (crossings.size() < 3 && v.back() >= levels[crossings.size()]) {
            double level = levels[crossings.size()];
            crossings.push_back(t - step + step * (level - before) / (v.back() - before));
        }
    }
    REQUIRE(crossings.size() == 3);
    return crossings[2] - crossings[0];
}

}  // namespace

TEST_CASE("a slow ramp into a load that steps up at half swing matches an exact ladder", "[receiver][net]") {
    std::cout << "receiver: slow ramp into a far-end load that steps from 2 to 12 fF at 50 %\n";
    ReceiverTable table = flatTable({5e-12, 2e-9}, {1e-15, 1e-15}, {6e-15, 6e-15});
    Models models = receiverModels(table, table);
    NetSpec spec = receiverNet();
    spec.inputSlew = 600e-12;
    NetResult net = timeNet(models, spec);

    // Compare with the ramp behind 3 kohm stepped through the same line
    Wire wire{net.wireResistance, net.wireCapacitance, 0.0};
    double exact = switchedLadderSlew(3e3, 600e-12, wire, 2e-15, 12e-15);
    std::cout << "receiver: slew " << net.edge.slew * 1e12 << " ps against " << exact * 1e12 << " ps on the ladder\n";
    CHECK_THAT(net.edge.slew, WithinRel(exact, 0.02));

    // The 50-80 % part of the larger load alone, begun at its own later 50 % crossing, is too short
    const DriverTable& driver = models.driver("driver", "A", true);
    Thresholds lowerPart{0.5, 0.2, 0.5};
    Thresholds upperPart{0.5, 0.5, 0.8};
    double split = timeEdge(driver, 600e-12, Wire{wire.resistance, wire.capacitance, 2e-15}, lowerPart, CeffLimits{},
                            "small").slew +
                   timeEdge(driver, 600e-12, Wire{wire.resistance, wire.capacitance, 12e-15}, upperPart, CeffLimits{},
                            "large").slew;
    std::cout << "receiver: separate windows would give " << split * 1e12 << " ps\n";
    CHECK(split < 0.95 * exact);
}

TEST_CASE("a switched waveform with no level to switch at or no load fails", "[receiver][driver]") {
    std::cout << "receiver: switched waveform errors\n";
    Models models = receiverModels(flatTable({5e-12, 2e-9}, {1e-15, 1e-15}, {6e-15, 6e-15}),
                                   flatTable({5e-12, 2e-9}, {1e-15, 1e-15}, {6e-15, 6e-15}));
    const DriverTable& table = models.driver("driver", "A", true);
    CHECK_THROWS_WITH(switchedWaveform(table, 100e-12, 2e-15, 12e-15, 0.995), ContainsSubstring("no kept level"));
    CHECK_THROWS_WITH(switchedWaveform(table, 100e-12, 2e-15, 0.0, 0.5), ContainsSubstring("must be positive"));
    CHECK_THROWS_WITH(switchedWaveform(table, 100e-12, 50e-15, 12e-15, 0.5), ContainsSubstring("load"));

    // Equal loads give back the lumped waveform itself
    Waveform lumped = interpolateWaveform(table, 100e-12, 10e-15);
    Waveform same = switchedWaveform(table, 100e-12, 10e-15, 10e-15, 0.5);
    for (size_t k = 0; k < lumped.times.size(); ++k) CHECK_THAT(same.times[k], WithinRel(lumped.times[k], 1e-9));
}
