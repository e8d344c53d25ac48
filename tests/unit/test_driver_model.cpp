// Driver model tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <cmath>
#include <functional>
#include <iostream>

#include "shared.hpp"
#include "model/driver.hpp"
#include "timing/driver_model.hpp"
#include "util/error.hpp"

using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using namespace dewl::timing;

namespace {

using dewl::test::lagCrossing;

Waveform rampWaveform(double rise, double tau, double shift = 0.0) {
    Waveform waveform;
    waveform.levels = waveformLevels();
    for (double level : waveform.levels) waveform.times.push_back(shift + lagCrossing(level, rise, tau));
    return waveform;
}

// A test table of ramp waveforms behind R_T, each grid point shifted by its own time
DriverTable shiftedTable(const std::vector<double>& slews, const std::vector<double>& loads,
                         const std::vector<double>& resistance, const std::function<double(size_t, size_t)>& shift) {
    DriverTable table;
    table.cell = "test";
    table.relatedPin = "A";
    table.slews = slews;
    table.loads = loads;
    table.resistance = resistance;
    for (size_t i = 0; i < slews.size(); ++i) {
        table.sources.emplace_back();
        table.waveforms.emplace_back();
        for (size_t j = 0; j < loads.size(); ++j) {
            table.waveforms[i].push_back(rampWaveform(50e-12, 20e-12, shift(i, j)));
            table.sources[i].push_back(buildSource(table.waveforms[i][j], resistance[i], loads[j], "t"));
        }
    }
    return table;
}

}  // namespace

TEST_CASE("the source reproduces its lumped waveform whatever R_T is", "[driver]") {
    // The cell is a 100 ps ramp behind 2 kohm into 50 fF
    const double rise = 100e-12, cellResistance = 2e3, load = 50e-15;
    Waveform waveform = rampWaveform(rise, cellResistance * load);
    for (double modelResistance : {500.0, 2e3, 8e3}) {
        std::cout << "source at R_T " << modelResistance << " ohm\n";
        Source source = buildSource(waveform, modelResistance, load, "ramp");
        for (double level : {0.2, 0.5, 0.8}) {
            double expected = lagCrossing(level, rise, cellResistance * load);
            CHECK_THAT(lumpedCrossing(source, modelResistance * load, level), WithinAbs(expected, 0.3e-12));
        }
    }

    // At the cell's own resistance the source is the ramp itself
    Source own = buildSource(waveform, cellResistance, load, "ramp");
    CHECK_THAT(sourceValue(own, 0.5 * rise), WithinAbs(0.5, 0.02));
}

TEST_CASE("a settling output's source keeps its own tail past the last level", "[driver]") {
    // 1 - exp(-t / 100 ps) behind its own 1 kohm into 100 fF: the source is the rail from the start, and the lumped
    // output past 99 % keeps the exponential's remainder, which a tail twice as slow would hold 2.7 times too large
    // two time constants on
    std::cout << "source: a lumped exponential's tail past 99 %\n";
    const double tau = 100e-12;
    Waveform waveform;
    waveform.levels = waveformLevels();
    for (double level : waveform.levels) waveform.times.push_back(-tau * std::log(1.0 - level));
    Source source = buildSource(waveform, 1e3, 100e-15, "exponential");
    double last = waveform.times.back();
    for (double multiple : {0.0, 0.5, 1.0, 2.0, 3.0}) {
        double t = last + multiple * tau;
        CHECK_THAT(1.0 - lumpedResponse(source, tau, t), WithinRel(std::exp(-t / tau), 0.015));
        CHECK_THAT(sourceValue(source, t), WithinAbs(1.0, 1e-6));
    }
}

TEST_CASE("a waveform whose times fall is refused", "[driver]") {
    Waveform waveform = rampWaveform(100e-12, 100e-12);
    std::swap(waveform.times[10], waveform.times[11]);
    CHECK_THROWS_AS(buildSource(waveform, 1e3, 10e-15, "garbled"), dewl::Error);
    Waveform empty;
    CHECK_THROWS_AS(buildSource(empty, 1e3, 10e-15, "empty"), dewl::Error);
}

TEST_CASE("lumped waveforms interpolate off the grid in both axes", "[driver]") {
    // Three slews by three loads, every corner shifted by its own amount
    const double shift[3][3] = {{0, 3e-12, 11e-12}, {5e-12, 17e-12, 29e-12}, {41e-12, 53e-12, 71e-12}};
    DriverTable table = shiftedTable({10e-12, 100e-12, 1000e-12}, {1e-15, 10e-15, 100e-15}, {1e3, 2e3, 4e3},
                                     [&](size_t i, size_t j) { return shift[i][j]; });
    checkTable(table, "test");
    double base = rampWaveform(50e-12, 20e-12).times[12];

    // Last interval of both axes, off the grid
    double slew = 700e-12, load = 40e-15;
    double u = (slew - 100e-12) / 900e-12, w = (load - 10e-15) / 90e-15;
    double expected = (1 - u) * (1 - w) * shift[1][1] + (1 - u) * w * shift[1][2] + u * (1 - w) * shift[2][1] +
                      u * w * shift[2][2];
    CHECK_THAT(interpolateWaveform(table, slew, load).times[12] - base, WithinAbs(expected, 1e-18));

    // First interval of both axes
    slew = 40e-12;
    load = 4e-15;
    u = (slew - 10e-12) / 90e-12;
    w = (load - 1e-15) / 9e-15;
    expected = (1 - u) * (1 - w) * shift[0][0] + (1 - u) * w * shift[0][1] + u * (1 - w) * shift[1][0] +
               u * w * shift[1][1];
    CHECK_THAT(interpolateWaveform(table, slew, load).times[12] - base, WithinAbs(expected, 1e-18));

    // R_T between slews, and on a grid point the stored waveform
    CHECK_THAT(interpolateResistance(table, 550e-12), WithinRel(3e3, 1e-12));
    CHECK_THAT(interpolateWaveform(table, 100e-12, 10e-15).times[12] - base, WithinAbs(shift[1][1], 1e-18));

    // Never extrapolated
    CHECK_THROWS_AS(interpolateWaveform(table, 1001e-12, 10e-15), dewl::Error);
    CHECK_THROWS_AS(interpolateWaveform(table, 9e-12, 10e-15), dewl::Error);
    CHECK_THROWS_AS(interpolateWaveform(table, 100e-12, 101e-15), dewl::Error);
    CHECK_NOTHROW(interpolateWaveform(table, 1000e-12, 100e-15));
}

TEST_CASE("a table with mismatched grids is refused", "[driver]") {
    DriverTable table;
    table.slews = {10e-12, 100e-12};
    table.loads = {1e-15};
    table.resistance = {1e3};
    table.sources = {{Source{{0, 1e-12}, {0, 1}}}, {Source{{0, 1e-12}, {0, 1}}}};
    CHECK_THROWS_AS(checkTable(table, "short R_T"), dewl::Error);
    table.resistance = {1e3, -1.0};
    CHECK_THROWS_AS(checkTable(table, "negative R_T"), dewl::Error);
    table.resistance = {1e3, 2e3};
    CHECK_NOTHROW(checkTable(table, "good"));
    table.slews = {100e-12, 10e-12};
    CHECK_THROWS_AS(checkTable(table, "falling axis"), dewl::Error);
}

TEST_CASE("lumped waveforms interpolate off the grid in slew, load and input tail", "[driver]") {
    std::cout << "driver: interpolation over the input-shape axis\n";

    // Two slews by two loads by three shapes (ramp, 0.6, 1.0), every corner shifted by its own amount
    const double shift[3][2][2] = {{{0, 3e-12}, {5e-12, 17e-12}},
                                   {{41e-12, 53e-12}, {61e-12, 79e-12}},
                                   {{97e-12, 101e-12}, {113e-12, 131e-12}}};
    DriverTable table = shiftedTable({10e-12, 100e-12}, {1e-15, 10e-15}, {1e3, 2e3},
                                     [&](size_t i, size_t j) { return shift[0][i][j]; });
    table.rampTail = 0.25;
    table.shapes = {0.6, 1.0};  // axis values of this test alone
    table.shapedSlews = table.slews;
    table.shapedLoads = table.loads;
    table.shapedWaveforms.resize(2);
    for (size_t i = 0; i < 2; ++i) {
        for (size_t s = 0; s < 2; ++s) {
            table.shapedWaveforms[s].emplace_back();
            for (size_t j = 0; j < 2; ++j)
                table.shapedWaveforms[s][i].push_back(rampWaveform(50e-12, 20e-12, shift[s + 1][i][j]));
        }
    }
    checkTable(table, "test");
    double base = rampWaveform(50e-12, 20e-12).times[12];
    auto expected = [&](size_t s, double u, double w, double v) {
        double low = (1 - u) * (1 - w) * shift[s][0][0] + (1 - u) * w * shift[s][0][1] + u * (1 - w) * shift[s][1][0] +
                     u * w * shift[s][1][1];
        double high = (1 - u) * (1 - w) * shift[s + 1][0][0] + (1 - u) * w * shift[s + 1][0][1] +
                      u * (1 - w) * shift[s + 1][1][0] + u * w * shift[s + 1][1][1];
        return (1 - v) * low + v * high;
    };

    // Off the grid on all three axes, in the first and in the last shape interval
    double slew = 70e-12, load = 4e-15;
    double u = 60.0 / 90.0, w = 3.0 / 9.0;
    CHECK_THAT(interpolateWaveform(table, slew, load, 0.4).times[12] - base,
               WithinAbs(expected(0, u, w, 0.15 / 0.35), 1e-18));
    CHECK_THAT(interpolateWaveform(table, slew, load, 0.9).times[12] - base,
               WithinAbs(expected(1, u, w, 0.3 / 0.4), 1e-18));

    // A tail at or below the ramp's is the ramp, and the last shape is on the axis
    CHECK_THAT(interpolateWaveform(table, slew, load, 0.0).times[12] - base, WithinAbs(expected(0, u, w, 0.0), 1e-18));
    CHECK_THAT(interpolateWaveform(table, slew, load, 0.25).times[12] - base,
               WithinAbs(expected(0, u, w, 0.0), 1e-18));
    CHECK_THAT(interpolateWaveform(table, slew, load, 1.0).times[12] - base, WithinAbs(expected(1, u, w, 1.0), 1e-18));

    // Held at the last shape past it, and a table without shapes refuses a tail past the ramp's
    CHECK_THAT(interpolateWaveform(table, slew, load, 1.3).times[12] - base, WithinAbs(expected(1, u, w, 1.0), 1e-18));
    CHECK_THROWS_AS(interpolateWaveform(table, slew, load, std::nan("")), dewl::Error);
    DriverTable ramps = table;
    ramps.shapes.clear();
    ramps.shapedWaveforms.clear();
    CHECK_THROWS_AS(interpolateWaveform(ramps, slew, load, 0.4), dewl::Error);
    CHECK_NOTHROW(interpolateWaveform(ramps, slew, load, 0.2));

    // Shapes out of order, or a grid per shape missing, are refused
    DriverTable garbled = table;
    garbled.shapes = {1.0, 0.6};
    CHECK_THROWS_AS(checkTable(garbled, "garbled"), dewl::Error);
    garbled = table;
    garbled.shapes = {0.2, 1.0};
    CHECK_THROWS_AS(checkTable(garbled, "garbled"), dewl::Error);
    garbled = table;
    garbled.shapedWaveforms.pop_back();
    CHECK_THROWS_AS(checkTable(garbled, "garbled"), dewl::Error);
    garbled = table;
    garbled.shapedLoads = {1e-15, 9e-15};
    CHECK_THROWS_AS(checkTable(garbled, "garbled"), dewl::Error);
}

TEST_CASE("a shaped grid on coarser axes interpolates on its own axes", "[driver]") {
    std::cout << "driver: shaped grid on every other slew and load\n";

    // Ramp grid of three slews by three loads, all zero shift; shaped grid on the end points only
    DriverTable table = shiftedTable({10e-12, 100e-12, 1000e-12}, {1e-15, 10e-15, 100e-15}, {1e3, 2e3, 4e3},
                                     [](size_t, size_t) { return 0.0; });
    table.rampTail = 1.0 / 6.0;
    table.shapes = {0.5};
    table.shapedSlews = {10e-12, 1000e-12};
    table.shapedLoads = {1e-15, 100e-15};
    const double shift[2][2] = {{7e-12, 19e-12}, {37e-12, 83e-12}};
    table.shapedWaveforms.resize(1);
    for (size_t i = 0; i < 2; ++i) {
        table.shapedWaveforms[0].emplace_back();
        for (size_t j = 0; j < 2; ++j) table.shapedWaveforms[0][i].push_back(rampWaveform(50e-12, 20e-12, shift[i][j]));
    }
    checkTable(table, "coarse");
    double base = rampWaveform(50e-12, 20e-12).times[12];

    // Halfway along the tail, off the shaped grid in both axes
    double slew = 700e-12, load = 40e-15;
    double u = (slew - 10e-12) / 990e-12, w = (load - 1e-15) / 99e-15;
    double shaped = (1 - u) * (1 - w) * shift[0][0] + (1 - u) * w * shift[0][1] + u * (1 - w) * shift[1][0] +
                    u * w * shift[1][1];
    double tail = 1.0 / 6.0 + 0.5 * (0.5 - 1.0 / 6.0);
    CHECK_THAT(interpolateWaveform(table, slew, load, tail).times[12] - base, WithinAbs(0.5 * shaped, 1e-18));
}

TEST_CASE("the tail ratio of a ramp, an exponential and a far end of a long line", "[driver]") {
    std::cout << "driver: tail ratios against hand values\n";

    // A 20-80 % ramp: (0.9 - 0.8) / 0.6
    CHECK_THAT(dewl::model::rampTail(0.2, 0.8), WithinRel(1.0 / 6.0, 1e-12));
    CHECK_THAT(dewl::model::inputTail(0.2, 0.8, 0.9), WithinRel(1.0 / 6.0, 1e-12));

    // An exponential 1 - exp(-t): 20 % at ln 1.25, 80 % at ln 5, 90 % at ln 10, so (ln 2) / (ln 4) = 1/2
    CHECK_THAT(dewl::model::inputTail(std::log(1.25), std::log(5.0), std::log(10.0)), WithinRel(0.5, 1e-12));

    // Crossings out of order fail
    CHECK_THROWS_AS(dewl::model::inputTail(0.8, 0.2, 0.9), dewl::Error);
    CHECK_THROWS_AS(dewl::model::inputTail(0.2, 0.8, 0.7), dewl::Error);
    CHECK_THROWS_AS(dewl::model::rampTail(0.2, 0.91), dewl::Error);

    // The far end of an open line after a short ramp is its step response: 1 - 4/pi exp(-pi^2 t / 4) once the
    // higher poles have died out, so at t = 1 it is 1 - 4/pi exp(-2.4674), and a long ramp is followed closely
    double late = 1.0 - 4.0 / M_PI * std::exp(-M_PI * M_PI / 4.0 * (1.0 - 0.0005));
    CHECK_THAT(dewl::model::lineRampResponse(0.001, 1.0), WithinAbs(late, 1e-4));
    CHECK_THAT(dewl::model::lineRampResponse(100.0, 50.0), WithinAbs((50.0 - 0.5) / 100.0, 1e-3));
    CHECK(dewl::model::lineRampResponse(0.01, 0.0) == 0.0);
    CHECK_THROWS_AS(dewl::model::lineRampResponse(0.0, 1.0), dewl::Error);
}
