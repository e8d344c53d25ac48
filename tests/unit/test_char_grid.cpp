// Characterisation grid tests
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "char/characterise.hpp"
#include "char/grid.hpp"
#include "kit/cells.hpp"
#include "kit/corner.hpp"
#include "kit/libheader.hpp"
#include "kit/netlist.hpp"
#include "spice/ngspice.hpp"
#include "util/error.hpp"

using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
namespace ch = dewl::characterise;

namespace {

// f = 1 + 2x + 3y + 5xy, bilinear, with all corners different
double plane(double x, double y) { return 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y; }

ch::Grid sample(const std::vector<double>& xs, const std::vector<double>& ys, double (*f)(double, double)) {
    ch::Grid grid(xs.size(), std::vector<double>(ys.size()));
    for (size_t i = 0; i < xs.size(); ++i)
        for (size_t j = 0; j < ys.size(); ++j) grid[i][j] = f(xs[i], ys[j]);
    return grid;
}

}  // namespace

TEST_CASE("bilinear interpolation off the grid in both axes and in the last interval", "[char]") {
    std::cout << "char: bilinear interpolation\n";
    std::vector<double> xs = {0.0, 1.0, 3.0};
    std::vector<double> ys = {0.0, 2.0, 5.0};
    auto grid = sample(xs, ys, plane);
    CHECK_THAT(ch::bilinear(xs, ys, grid, 0.4, 0.7), WithinRel(plane(0.4, 0.7), 1e-12));
    CHECK_THAT(ch::bilinear(xs, ys, grid, 2.5, 4.0), WithinRel(plane(2.5, 4.0), 1e-12));
    CHECK_THAT(ch::bilinear(xs, ys, grid, 3.0, 5.0), WithinRel(plane(3.0, 5.0), 1e-12));

    // Off-grid on a table that is not bilinear: the cell's own corners only
    ch::Grid corners = {{1.0, 2.0}, {4.0, 11.0}};
    CHECK_THAT(ch::bilinear({0.0, 1.0}, {0.0, 1.0}, corners, 0.25, 0.5),
               WithinRel(0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 4.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 11.0, 1e-12));

    // Never extrapolated
    CHECK_THROWS_AS(ch::bilinear(xs, ys, grid, 3.0001, 1.0), dewl::Error);
    CHECK_THROWS_AS(ch::bilinear(xs, ys, grid, 1.0, -0.0001), dewl::Error);
    CHECK_THROWS_AS(ch::bilinear(xs, ys, ch::Grid{{1.0}}, 1.0, 1.0), dewl::Error);
}

TEST_CASE("the allowed error is the larger of 1 % and 0.5 ps", "[char]") {
    std::cout << "char: allowed interpolation error\n";
    CHECK_THAT(ch::allowedError(100e-12, 0.01, 0.5e-12), WithinRel(1e-12, 1e-12));
    CHECK_THAT(ch::allowedError(20e-12, 0.01, 0.5e-12), WithinRel(0.5e-12, 1e-12));
    CHECK_THAT(ch::allowedError(-100e-12, 0.01, 0.5e-12), WithinRel(1e-12, 1e-12));
}

TEST_CASE("second differences predict a miss just past the limit", "[char]") {
    std::cout << "char: predicted misses\n";
    // f = a x^2 on x = 0, 1, 2: linear interpolation misses by a/4 at each midpoint
    std::vector<double> xs = {0.0, 1.0, 2.0};
    std::vector<double> ys = {0.0, 1.0};
    double floor = 1.0;
    auto table = [&](double a) {
        ch::Grid grid(3, std::vector<double>(2));
        for (size_t i = 0; i < 3; ++i)
            for (size_t j = 0; j < 2; ++j) grid[i][j] = a * xs[i] * xs[i];
        return grid;
    };
    // Share 0 so the floor alone decides
    CHECK(ch::predictMisses(xs, ys, table(3.99), 0.0, floor).empty());
    auto misses = ch::predictMisses(xs, ys, table(4.01), 0.0, floor);
    REQUIRE(misses.size() == 4);
    size_t alongSlew = 0;
    size_t centres = 0;
    for (const auto& miss : misses) {
        CHECK_THAT(miss.predicted, WithinRel(4.01 / 4.0, 1e-9));
        alongSlew += miss.axis == 0;
        centres += miss.axis == 2;
    }
    CHECK(alongSlew == 2);
    CHECK(centres == 2);

    // f = a x^2 + a y^2: each axis alone stays inside, the cell centre does not
    auto bowl = [](double a) {
        ch::Grid grid(3, std::vector<double>(3));
        for (size_t i = 0; i < 3; ++i)
            for (size_t j = 0; j < 3; ++j) grid[i][j] = a * (double(i * i) + double(j * j));
        return grid;
    };
    std::vector<double> both = {0.0, 1.0, 2.0};
    CHECK(ch::predictMisses(both, both, bowl(1.99), 0.0, floor).empty());
    auto centreMisses = ch::predictMisses(both, both, bowl(2.01), 0.0, floor);
    REQUIRE(centreMisses.size() == 4);
    for (const auto& miss : centreMisses) {
        CHECK(miss.axis == 2);
        CHECK_THAT(miss.slewPart, WithinRel(2.01 / 4.0, 1e-9));
    }
    CHECK(ch::predictMisses(both, both, bowl(4.01), 0.0, floor).size() == 8);

    // A linear table never misses
    CHECK(ch::predictMisses(xs, ys, sample(xs, ys, plane), 0.01, 1e-12).empty());
}

TEST_CASE("predicted misses are sorted worst first in either order", "[char]") {
    std::cout << "char: worst miss first\n";
    std::vector<double> xs = {0.0, 1.0, 2.0, 3.0, 4.0};
    std::vector<double> ys = {0.0, 1.0};
    // Curvature only at the left end, then only at the right end
    ch::Grid left = {{0, 0}, {0, 0}, {10, 10}, {20, 20}, {30, 30}};
    ch::Grid right = {{30, 30}, {20, 20}, {10, 10}, {0, 0}, {0, 0}};
    auto leftMisses = ch::predictMisses(xs, ys, left, 0.0, 0.1);
    auto rightMisses = ch::predictMisses(xs, ys, right, 0.0, 0.1);
    REQUIRE(!leftMisses.empty());
    REQUIRE(!rightMisses.empty());
    for (size_t k = 1; k < leftMisses.size(); ++k)
        CHECK(leftMisses[k - 1].predicted / leftMisses[k - 1].tolerance >=
              leftMisses[k].predicted / leftMisses[k].tolerance);
    CHECK(leftMisses.front().interval != rightMisses.front().interval);

    // Unequal rows: the worst row is named, whichever comes first
    ch::Grid rowsA = {{0, 0}, {0, 1}, {10, 30}};
    ch::Grid rowsB = {{0, 0}, {1, 0}, {30, 10}};
    CHECK(ch::predictMisses(xs = {0.0, 1.0, 2.0}, ys, rowsA, 0.0, 0.1).front().row == 1);
    CHECK(ch::predictMisses(xs, ys, rowsB, 0.0, 0.1).front().row == 0);
}

TEST_CASE("axes and breakpoints", "[char]") {
    std::cout << "char: axes and breakpoints\n";
    auto axis = ch::powerAxis(5e-12, 1.5e-9, 7, 2.0);
    REQUIRE(axis.size() == 7);
    CHECK(axis.front() == 5e-12);
    CHECK(axis.back() == 1.5e-9);
    CHECK_THAT(axis[1], WithinRel(5e-12 + (1.5e-9 - 5e-12) / 36.0, 1e-12));
    for (size_t k = 1; k < axis.size(); ++k) CHECK(axis[k] > axis[k - 1]);
    CHECK_THROWS_AS(ch::powerAxis(5e-12, 1e-12, 7, 2.0), dewl::Error);
    CHECK_THROWS_AS(ch::powerAxis(5e-12, 1.5e-9, 1, 2.0), dewl::Error);

    std::vector<double> list = {1.0, 2.0, 4.0};
    CHECK(ch::insertBreakpoint(list, 3.0) == 2);
    CHECK(list == std::vector<double>{1.0, 2.0, 3.0, 4.0});
    CHECK_THROWS_AS(ch::insertBreakpoint(list, 2.0), dewl::Error);
}

TEST_CASE("lumped.json levels and the measured levels", "[char]") {
    std::cout << "char: waveform levels\n";
    const auto& levels = ch::waveformLevels();
    REQUIRE(levels.size() == 25);
    CHECK(levels.front() == 0.01);
    CHECK_THAT(levels[5], WithinRel(0.15, 1e-12));
    CHECK_THAT(levels[20], WithinRel(0.90, 1e-12));
    CHECK(levels.back() == 0.99);

    dewl::kit::LibertyHeader header;
    header.outputRise = 50;
    header.outputFall = 42;
    header.slewLowerRise = 20;
    header.slewUpperRise = 80;
    header.slewLowerFall = 33;
    header.slewUpperFall = 71;
    auto rising = ch::measuredLevels(header, true);
    CHECK(rising.size() == 25);
    auto falling = ch::measuredLevels(header, false);
    CHECK(falling.size() == 28);
    CHECK_THAT(falling[25], WithinRel(0.58, 1e-12));
    CHECK_THAT(falling[26], WithinRel(0.29, 1e-12));
    CHECK_THAT(falling[27], WithinRel(0.67, 1e-12));
}

TEST_CASE("a point's window is set by count from slew and load", "[char]") {
    std::cout << "char: transient windows\n";
    auto light = ch::pointWindow(5e-12, 0.5e-15, 300e-15, 1.5e-9, 0.6);
    auto heavy = ch::pointWindow(5e-12, 300e-15, 300e-15, 1.5e-9, 0.6);
    auto slow = ch::pointWindow(1.5e-9, 0.5e-15, 300e-15, 1.5e-9, 0.6);
    CHECK(heavy.stop > light.stop);
    CHECK(slow.stop > 2.5e-9);
    CHECK(heavy.stop > 9e-9);
    CHECK(light.maxStep <= heavy.maxStep);
    CHECK(light.maxStep >= 0.1e-12);
    CHECK(slow.maxStep <= 5e-12);
    CHECK_THROWS_AS(ch::pointWindow(0.0, 1e-15, 300e-15, 1.5e-9, 0.6), dewl::Error);
    CHECK_THROWS_AS(ch::pointWindow(1e-12, -1e-15, 300e-15, 1.5e-9, 0.6), dewl::Error);
}

TEST_CASE("every port of a cell's netlist is tied", "[char]") {
    std::cout << "char: port connections\n";
    const auto& cell = dewl::kit::cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
    dewl::kit::Subcircuit subcircuit;
    subcircuit.name = cell.name;
    subcircuit.ports = {"A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"};
    CHECK(ch::connections(cell, subcircuit) == "a vdd 0 0 vdd vdd y");
    subcircuit.ports.push_back("EXTRA");
    CHECK_THROWS_AS(ch::connections(cell, subcircuit), dewl::Error);
    subcircuit.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    CHECK_THROWS_AS(ch::connections(cell, subcircuit), dewl::Error);
}

TEST_CASE("the grid confirms the load limit just inside and fails just outside", "[char]") {
    std::cout << "char: load limit confirmation\n";
    CHECK_NOTHROW(ch::confirmLoadLimit("cell", 1.4255e-9, 1.5e-9));
    CHECK_NOTHROW(ch::confirmLoadLimit("cell", 1.5074e-9, 1.5e-9));
    CHECK_THROWS_AS(ch::confirmLoadLimit("cell", 1.4245e-9, 1.5e-9), dewl::Error);
    CHECK_THROWS_AS(ch::confirmLoadLimit("cell", 1.5076e-9, 1.5e-9), dewl::Error);
    CHECK_THROWS_AS(ch::confirmLoadLimit("cell", std::nan(""), 1.5e-9), dewl::Error);
}

TEST_CASE("the shaped input is the far end of a line, stretched to the slew", "[char]") {
    std::printf("char: shaped input of a 0.01 RC ramp into an open line\n");
    dewl::characterise::InputShape shape = dewl::characterise::lineShape(0.01, 0.2, 0.8);

    // Find a level's crossing on the sampled shape
    auto crossing = [&](double level) {
        for (size_t k = 1; k < shape.times.size(); ++k)
            if (shape.values[k] >= level)
                return shape.times[k - 1] + (level - shape.values[k - 1]) / (shape.values[k] - shape.values[k - 1]) *
                                                (shape.times[k] - shape.times[k - 1]);
        return -1.0;
    };
    CHECK_THAT(crossing(0.8) - crossing(0.2), WithinRel(1.0, 0.01));
    CHECK_THAT(shape.tail, WithinAbs(0.497, 0.002));
    CHECK(shape.values.front() == 0.0);
    CHECK(shape.values.back() == 1.0);
    for (size_t k = 1; k < shape.times.size(); ++k) CHECK(shape.times[k] > shape.times[k - 1]);

    // A long ramp gives back a ramp's tail ratio, and bad thresholds fail
    CHECK_THAT(dewl::characterise::lineShape(200.0, 0.2, 0.8).tail, WithinAbs(1.0 / 6.0, 0.01));
    CHECK_THROWS_AS(dewl::characterise::lineShape(0.01, 0.8, 0.2), dewl::Error);
    CHECK_THROWS_AS(dewl::characterise::lineShape(0.0, 0.2, 0.8), dewl::Error);
}

TEST_CASE("the shaped grid takes every other point with both ends", "[char]") {
    std::printf("char: shaped grid axes\n");
    using dewl::characterise::everyOther;
    CHECK(everyOther({1, 2, 3, 4, 5}) == std::vector<double>{1, 3, 5});
    CHECK(everyOther({1, 2, 3, 4}) == std::vector<double>{1, 3, 4});
    CHECK(everyOther({1, 2}) == std::vector<double>{1, 2});
    CHECK_THROWS_AS(everyOther({1}), dewl::Error);
}

namespace {

// Bench of the isolation buffer's A arc on a stand-in netlist, with a falling ramp of another share than the rising
ch::Bench isolationBench() {
    ch::Bench bench;
    bench.cell = &dewl::kit::cell("sky130_fd_sc_hd__lpflow_isobufsrc_4");
    bench.corner = &dewl::kit::corner("tt");
    bench.vdd = 1.8;
    bench.subcircuit.name = bench.cell->name;
    bench.subcircuit.ports = {"A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"};
    bench.subcircuit.text = ".subckt " + bench.cell->name + " A SLEEP VGND VNB VPB VPWR X\n.ends\n";
    auto& header = bench.header;
    header.inputRise = header.inputFall = header.outputRise = header.outputFall = 50;
    header.slewLowerRise = 20;
    header.slewUpperRise = 80;
    header.slewLowerFall = 30;
    header.slewUpperFall = 70;
    return bench;
}

std::vector<double> numbers(std::string text) {
    std::replace(text.begin(), text.end(), ')', ' ');
    std::vector<double> values;
    std::istringstream words(text);
    std::string word;
    while (words >> word)
        if (word != "+") values.push_back(std::stod(word));
    return values;
}

// Every input source's PWL in the circuit, and per point the label it echoes, its load and the PWL given to each
// source by alter
struct DeckInputs {
    std::map<std::string, std::vector<double>> circuitWaves;
    double circuitLoad = 0.0;
    std::vector<std::string> labels;
    std::vector<double> loads;
    std::vector<std::map<std::string, std::vector<double>>> waves;
    std::vector<std::vector<std::string>> integrated;   // sources whose current each point integrates
    size_t resets = 0;
};

DeckInputs readDeck(const std::string& deck) {
    DeckInputs inputs;
    std::istringstream lines(deck);
    std::string line, source;
    while (std::getline(lines, line)) {
        // Read the circuit's sources, whose samples may run on over + lines
        if (line.rfind("Vin_", 0) == 0) {
            source = "vin_" + line.substr(4, line.find(' ') - 4);
            size_t open = line.find("PWL(");
            REQUIRE(open != std::string::npos);
            inputs.circuitWaves[source] = numbers(line.substr(open + 4));
        } else if (!source.empty() && line.rfind("+", 0) == 0) {
            auto more = numbers(line.substr(1));
            inputs.circuitWaves[source].insert(inputs.circuitWaves[source].end(), more.begin(), more.end());
        } else {
            source.clear();
        }
        if (line.rfind("Cload x 0 ", 0) == 0) inputs.circuitLoad = std::stod(line.substr(10));
        if (line == "reset" || line.rfind("alterparam", 0) == 0) ++inputs.resets;
        if (line.rfind("echo \"POINT ", 0) == 0) {
            std::istringstream words(line.substr(12, line.size() - 13));
            size_t index = 0;
            std::string pin, edge;
            words >> index >> pin >> edge;
            CHECK(index == inputs.labels.size());
            inputs.labels.push_back(pin + " " + edge);
            inputs.waves.emplace_back();
            inputs.integrated.emplace_back();
        }
        if (line.rfind("alter cload = ", 0) == 0) inputs.loads.push_back(std::stod(line.substr(14)));
        if (line.rfind("alter @vin_", 0) == 0) {
            REQUIRE(!inputs.waves.empty());
            REQUIRE(line.back() == ']');
            std::string name = line.substr(7, line.find('[') - 7);
            size_t open = line.find("= [") + 3;
            inputs.waves.back()[name] = numbers(line.substr(open, line.size() - open - 1));
        }
        size_t integral = line.find("integ i(vin_");
        if (integral != std::string::npos) {
            size_t open = integral + 8;
            inputs.integrated.back().push_back(line.substr(open, line.find(')', open) - open));
        }
    }
    return inputs;
}

void checkWave(const std::vector<double>& wave, const std::vector<double>& expected) {
    REQUIRE(wave.size() == expected.size());
    for (size_t k = 0; k < wave.size(); ++k) CHECK_THAT(wave[k], WithinRel(expected[k], 1e-15));
}

}  // namespace

TEST_CASE("a grid deck sets each point's load and inputs by alter, never by reset", "[char]") {
    std::printf("char: grid deck point commands\n");
    ch::Bench bench = isolationBench();
    const auto& arc = bench.cell->arcs.front();
    std::vector<std::pair<double, double>> points = {{100e-12, 2e-15}, {300e-12, 7e-15}};

    // Rising ramps over 60 % of the swing, falling over 40 %, with SLEEP held low as A's side input
    for (bool rising : {true, false}) {
        double share = rising ? 0.6 : 0.4;
        double from = rising ? 0.0 : 1.8;
        double to = rising ? 1.8 : 0.0;
        DeckInputs inputs = readDeck(ch::cellDeck(bench, ch::edgePoints(arc, rising, points), 300e-15, 1.5e-9).text);
        CHECK(inputs.resets == 0);
        REQUIRE(inputs.waves.size() == 2);
        REQUIRE(inputs.loads.size() == 2);
        CHECK(inputs.circuitWaves.at("vin_a") == inputs.waves[0].at("vin_a"));
        CHECK(inputs.circuitWaves.at("vin_sleep") == inputs.waves[0].at("vin_sleep"));
        CHECK(inputs.circuitLoad == inputs.loads[0]);
        for (size_t k = 0; k < points.size(); ++k) {
            CHECK(inputs.loads[k] == points[k].second);
            checkWave(inputs.waves[k].at("vin_a"), {0.0, from, 10e-12, from, 10e-12 + points[k].first / share, to});
            checkWave(inputs.waves[k].at("vin_sleep"), {0.0, 0.0});
            CHECK(inputs.integrated[k] == std::vector<std::string>{"vin_a", "vin_a", "vin_a"});
        }
    }

    // A shaped input is stretched to each point's slew from the same start
    auto shape = ch::lineShape(0.01, 0.2, 0.8);
    DeckInputs shaped =
        readDeck(ch::cellDeck(bench, ch::edgePoints(arc, true, points, &shape), 300e-15, 1.5e-9).text);
    CHECK(shaped.resets == 0);
    REQUIRE(shaped.waves.size() == 2);
    CHECK(shaped.circuitWaves.at("vin_a") == shaped.waves[0].at("vin_a"));
    for (size_t k = 0; k < points.size(); ++k) {
        const auto& wave = shaped.waves[k].at("vin_a");
        REQUIRE(wave.size() == 2 * shape.times.size() + 2);
        for (size_t j = 0; j < shape.times.size(); ++j) {
            CHECK_THAT(wave[2 * j + 2], WithinRel(10e-12 + points[k].first * shape.times[j], 1e-15));
            CHECK_THAT(wave[2 * j + 3], WithinAbs(1.8 * shape.values[j], 1e-15));
        }
    }

    // A deck of mixed inputs gives each point its own, a ramp where its shape is null
    auto mixed = ch::edgePoints(arc, true, points);
    mixed[1].shape = &shape;
    DeckInputs both = readDeck(ch::cellDeck(bench, mixed, 300e-15, 1.5e-9).text);
    REQUIRE(both.waves.size() == 2);
    CHECK(both.circuitWaves.at("vin_a") == both.waves[0].at("vin_a"));
    checkWave(both.waves[0].at("vin_a"), {0.0, 0.0, 10e-12, 0.0, 10e-12 + points[0].first / 0.6, 1.8});
    checkWave(both.waves[1].at("vin_a"), shaped.waves[1].at("vin_a"));

    CHECK_THROWS_AS(ch::cellDeck(bench, {}, 300e-15, 1.5e-9), dewl::Error);
    std::vector<ch::DeckPoint> noArc = {{nullptr, true, 100e-12, 2e-15, nullptr}};
    CHECK_THROWS_AS(ch::cellDeck(bench, noArc, 300e-15, 1.5e-9), dewl::Error);
}

namespace {

// The points of a deck that holds both arcs of the isolation buffer, interleaved
std::vector<ch::DeckPoint> twoArcPoints(const ch::Bench& bench) {
    const auto& arcA = bench.cell->arcs.at(0);
    const auto& arcSleep = bench.cell->arcs.at(1);
    REQUIRE(arcA.relatedPin == "A");
    REQUIRE(arcSleep.relatedPin == "SLEEP");
    return {{&arcA, true, 100e-12, 2e-15, nullptr},
            {&arcSleep, false, 200e-12, 3e-15, nullptr},
            {&arcA, false, 300e-12, 4e-15, nullptr}};
}

// A log as ngspice writes it for a deck's points, each point's figures offset by its own index
std::string pointLog(const ch::CellDeck& deck, const std::vector<std::string>& labels, bool windowsOnly = false) {
    std::ostringstream log;
    log << "Circuit: * dewl characterisation\n\n";
    for (size_t k = 0; k < labels.size(); ++k) {
        log << "POINT " << k << " " << labels[k] << "\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n";
        double offset = 1e-9 * static_cast<double>(k + 1);
        if (!windowsOnly) {
            log << "tin                 =  " << offset << "\n";
            for (size_t l = 0; l < deck.levels[k].size(); ++l) log << "c" << l << " = " << offset + 1e-12 * l << "\n";
            log << "qsupply = " << -offset * 1e-5 << "\nqinput = " << offset * 1e-6 << "\n";
        }
        log << "qfirst = " << offset * 2e-6 << "\nqsecond = " << offset * 3e-6 << "\n";
    }
    return log.str();
}

}  // namespace

TEST_CASE("a deck holding two arcs drives every input and reads each point back to its arc", "[char]") {
    std::printf("char: a deck of two arcs of the isolation buffer\n");
    ch::Bench bench = isolationBench();
    auto points = twoArcPoints(bench);
    ch::CellDeck deck = ch::cellDeck(bench, points, 300e-15, 1.5e-9);
    REQUIRE(deck.labels == std::vector<std::string>{"A rise", "SLEEP fall", "A fall"});
    CHECK(deck.text.rfind("* dewl characterisation of sky130_fd_sc_hd__lpflow_isobufsrc_4: A rise, SLEEP fall, A fall "
                          "to X\n", 0) == 0);

    // Each point switches its own pin and holds the other at its arc's side state: SLEEP low for A, A high for SLEEP
    DeckInputs inputs = readDeck(deck.text);
    REQUIRE(inputs.labels == deck.labels);
    checkWave(inputs.waves[0].at("vin_sleep"), {0.0, 0.0});
    checkWave(inputs.waves[1].at("vin_a"), {0.0, 1.8});
    checkWave(inputs.waves[1].at("vin_sleep"), {0.0, 1.8, 10e-12, 1.8, 10e-12 + 200e-12 / 0.4, 0.0});
    checkWave(inputs.waves[2].at("vin_sleep"), {0.0, 0.0});
    checkWave(inputs.waves[2].at("vin_a"), {0.0, 1.8, 10e-12, 1.8, 10e-12 + 300e-12 / 0.4, 0.0});
    CHECK(inputs.integrated[0] == std::vector<std::string>{"vin_a", "vin_a", "vin_a"});
    CHECK(inputs.integrated[1] == std::vector<std::string>{"vin_sleep", "vin_sleep", "vin_sleep"});
    CHECK(inputs.loads == std::vector<double>{2e-15, 3e-15, 4e-15});

    // A buffer's A rise gives a rising output, the SLEEP fall and A fall points falling ones
    CHECK(deck.outputRising == std::vector<bool>{true, true, false});

    // Read each point back to its own arc
    auto results = ch::readCellDeck(deck, pointLog(deck, deck.labels), "two.sp");
    REQUIRE(results.size() == 3);
    for (size_t k = 0; k < 3; ++k) {
        CHECK_THAT(results[k].inputTime, WithinRel(1e-9 * (k + 1), 1e-12));
        CHECK_THAT(results[k].secondCharge, WithinRel(3e-15 * (k + 1), 1e-12));
        CHECK(results[k].crossings.size() == deck.levels[k].size());
        CHECK(results[k].stop == deck.stops[k]);
    }
}

TEST_CASE("a missing, misplaced or garbled point of a cell deck fails with the deck and the point", "[char]") {
    std::printf("char: a cell deck's log missing a point, naming another arc, or garbled\n");
    ch::Bench bench = isolationBench();
    ch::CellDeck deck = ch::cellDeck(bench, twoArcPoints(bench), 300e-15, 1.5e-9);
    std::string whole = pointLog(deck, deck.labels);
    auto message = [&](const std::string& log) {
        try {
            ch::readCellDeck(deck, log, "runs/cell/grid/char_grid.sp");
        } catch (const dewl::Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    // Leave out the middle point
    std::string missing = whole.substr(0, whole.find("POINT 1 ")) + whole.substr(whole.find("POINT 2 "));
    CHECK(message(missing).find("runs/cell/grid/char_grid.sp: point 1 (SLEEP fall) has no results") !=
          std::string::npos);

    // Swap the labels of two points
    std::string swapped = pointLog(deck, {"A rise", "A fall", "SLEEP fall"});
    CHECK(message(swapped).find("point 1 (SLEEP fall) echoes 'A fall'") != std::string::npos);

    // A point the deck does not hold, a figure that is missing, and a garbled figure
    CHECK(message(whole + "POINT 3 A rise\n").find("point 3 is not in the deck") != std::string::npos);
    std::string noFigure = whole;
    noFigure.replace(noFigure.find("qsecond", noFigure.find("POINT 2 ")), 7, "qother");
    CHECK(message(noFigure).find("point 2 (A fall): no value for qsecond") != std::string::npos);
    std::string garbled = whole;
    size_t at = garbled.find("qfirst = ", garbled.find("POINT 1 ")) + 9;
    garbled.insert(at, "1.2.");
    CHECK(message(garbled).find("garbled value") != std::string::npos);
    CHECK(message("").find("point 0 (A rise) has no results") != std::string::npos);
    CHECK(message(whole) == "no error");
}

TEST_CASE("each point of a two-arc deck equals the same point run alone", "[char][ngspice]") {
    std::printf("char: isobufsrc_4 A rise, SLEEP fall and A rise in one ngspice process against each alone\n");
    const std::string cellName = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
    std::string netlist = std::string(DEWL_SOURCE_DIR) + "/build/extracted/" + cellName + ".spice";
    REQUIRE(std::filesystem::exists(netlist));
    const dewl::kit::Corner& corner = dewl::kit::corner("tt");
    ch::Bench bench;
    bench.cell = &dewl::kit::cell(cellName);
    bench.subcircuit = dewl::kit::readSubcircuit(netlist, cellName);
    bench.corner = &corner;
    bench.header = dewl::kit::readLibertyHeader(dewl::kit::kitLibertyPath(corner));
    bench.vdd = corner.vdd;
    const auto& arcA = bench.cell->arcs.at(0);
    const auto& arcSleep = bench.cell->arcs.at(1);

    // The third point repeats the first after the other arc has switched its own pin and held A high
    std::vector<ch::DeckPoint> points = {{&arcA, true, 50e-12, 5e-15, nullptr},
                                         {&arcSleep, false, 50e-12, 5e-15, nullptr},
                                         {&arcA, true, 50e-12, 5e-15, nullptr}};
    auto together = ch::simulateCell(bench, points, 100e-15, 1.5e-9, "build-test/two_arcs/together", "char_grid");
    auto alone = ch::simulateCell(bench, {points[1]}, 100e-15, 1.5e-9, "build-test/two_arcs/alone", "char_grid");
    REQUIRE(together.size() == 3);
    CHECK(together[1].inputTime == alone[0].inputTime);
    CHECK(together[1].crossings == alone[0].crossings);
    CHECK(together[1].inputCharge == alone[0].inputCharge);
    CHECK(together[1].supplyCharge == alone[0].supplyCharge);
    CHECK(together[2].crossings == together[0].crossings);
    CHECK(together[2].inputCharge == together[0].inputCharge);

    // Both arcs raise X after their own input's threshold crossing
    for (const auto& point : together) {
        CHECK(point.crossings.front() > point.inputTime - 20e-12);
        for (size_t l = 1; l < 25; ++l) CHECK(point.crossings[l] > point.crossings[l - 1]);
    }
}

TEST_CASE("a held-start deck holds one output edge, since one .ic holds the output", "[char]") {
    std::printf("char: held-start deck of one output edge\n");
    ch::Bench bench = isolationBench();
    auto points = twoArcPoints(bench);
    ch::HeldStart held;
    held.share = 0.2;
    held.times = {{20e-12, 30e-12}, {20e-12, 30e-12}};

    // A rise and SLEEP fall both raise X, so they share a deck held 20 % above ground
    std::vector<ch::DeckPoint> rising = {points[0], points[1]};
    ch::CellDeck deck = ch::heldDeck(bench, rising, 300e-15, 1.5e-9, held);
    CHECK(deck.text.find(".ic v(x)=0.36") != std::string::npos);
    DeckInputs inputs = readDeck(deck.text);
    checkWave(inputs.waves[1].at("vin_a"), {0.0, 1.8});

    // Read the samples back as shares of the swing, and fail on a missing point
    std::string log = "POINT 0 A rise\ntin = 1e-11\ns0 = 0.9\ns1 = 1.35\nPOINT 1 SLEEP fall\ntin = 2e-11\ns0 = 0.45\n"
                      "s1 = 1.8\n";
    auto results = ch::readHeldDeck(bench, deck, held, log, "held.sp");
    REQUIRE(results.size() == 2);
    CHECK_THAT(results[0].values[1], WithinRel(0.75, 1e-12));
    CHECK_THAT(results[1].values[0], WithinRel(0.25, 1e-12));
    CHECK_THROWS_AS(ch::readHeldDeck(bench, deck, held, log.substr(0, log.find("POINT 1")), "held.sp"), dewl::Error);

    // A fall lowers X, so it cannot join them
    std::vector<ch::DeckPoint> mixed = {points[0], points[2]};
    CHECK_THROWS_AS(ch::heldDeck(bench, mixed, 300e-15, 1.5e-9, held), dewl::Error);
}

TEST_CASE("an exact deck number reads back as the same double", "[char]") {
    std::printf("char: exact deck numbers\n");
    CHECK(dewl::spice::exact(1e-11) == "1e-11");
    CHECK(dewl::spice::exact(0.0) == "0");
    for (double value : {0.1 + 0.2, 1e-11 + 5e-12 / 0.6, -2.5e-9 / 3.0, 1.8})
        CHECK(std::stod(dewl::spice::exact(value)) == value);
    CHECK(std::stod(dewl::spice::number(1e-11 + 5e-12 / 0.6)) != 1e-11 + 5e-12 / 0.6);
}
