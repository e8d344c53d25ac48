// Driver model tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <cmath>
#include <iostream>

#include "shared.hpp"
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

TEST_CASE("a waveform whose times fall is refused", "[driver]") {
    Waveform waveform = rampWaveform(100e-12, 100e-12);
    std::swap(waveform.times[10], waveform.times[11]);
    CHECK_THROWS_AS(buildSource(waveform, 1e3, 10e-15, "garbled"), dewl::Error);
    Waveform empty;
    CHECK_THROWS_AS(buildSource(empty, 1e3, 10e-15, "empty"), dewl::Error);
}

TEST_CASE("lumped waveforms interpolate off the grid in both axes", "[driver]") {
    // Three slews by three loads, every corner shifted by its own amount
    DriverTable table;
    table.cell = "test";
    table.relatedPin = "A";
    table.slews = {10e-12, 100e-12, 1000e-12};
    table.loads = {1e-15, 10e-15, 100e-15};
    table.resistance = {1e3, 2e3, 4e3};
    const double shift[3][3] = {{0, 3e-12, 11e-12}, {5e-12, 17e-12, 29e-12}, {41e-12, 53e-12, 71e-12}};
    for (size_t i = 0; i < 3; ++i) {
        table.sources.emplace_back();
        table.waveforms.emplace_back();
        for (size_t j = 0; j < 3; ++j) {
            table.waveforms[i].push_back(rampWaveform(50e-12, 20e-12, shift[i][j]));
            table.sources[i].push_back(buildSource(table.waveforms[i][j], table.resistance[i], table.loads[j], "t"));
        }
    }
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
