// Net and path timing tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>

#include "shared.hpp"
#include "timing/engine.hpp"
#include "timing/models.hpp"
#include "timing/net.hpp"
#include "timing/playback.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using namespace dewl::timing;

namespace {

using dewl::test::linearCell;

const std::vector<double> coarseLoads = {1e-15, 20e-15, 60e-15, 120e-15, 200e-15};
const std::vector<double> fineLoads = {1e-15, 20e-15, 40e-15, 60e-15, 80e-15, 100e-15, 120e-15, 200e-15};

DriverTable linearTable(double resistance, bool outputRising, const std::vector<double>& loads = coarseLoads) {
    DriverTable table = dewl::test::bufferTable(outputRising);
    table.slews = {20e-12, 200e-12, 600e-12};
    table.loads = loads;
    table.resistance.assign(table.slews.size(), resistance);
    for (double slew : table.slews) {
        table.sources.emplace_back();
        table.waveforms.emplace_back();
        for (double load : table.loads) {
            table.waveforms.back().push_back(linearCell(slew, resistance, load));
            table.sources.back().push_back(buildSource(table.waveforms.back().back(), resistance, load, "linear"));
        }
    }

    // Give the linear cell the same output under a shaped input, since it follows its input's 50 % time alone
    table.shapes = {0.5};
    table.shapedSlews = table.slews;
    table.shapedLoads = table.loads;
    table.shapedWaveforms = {table.waveforms};
    return table;
}

Models syntheticModels() {
    dewl::model::ReceiverTable rise = dewl::test::rampReceiver(
        {5e-12, 2e-9}, {0.5e-15, 150e-15}, {{2e-15, 2e-15}, {2e-15, 2e-15}}, {{2e-15, 2e-15}, {2e-15, 2e-15}});
    dewl::model::ReceiverTable fall = dewl::test::rampReceiver({5e-12, 2e-9}, {0.5e-15, 150e-15},
                                                               {{2.5e-15, 2.5e-15}, {2.5e-15, 2.5e-15}},
                                                               {{2.5e-15, 2.5e-15}, {2.5e-15, 2.5e-15}});
    auto input = dewl::test::inputPin(2e-15, 2.5e-15, rise, fall);
    return dewl::test::selfLoadModels(linearTable(3e3, true), linearTable(3e3, false), input, 150e-15, {1.0, 0.1e-15});
}

// Time the linear driver on a load grid and hold it to the same ramp driven straight through 3 kohm
void checkLinearDriver(const std::vector<double>& loads) {
    DriverTable table = linearTable(3e3, true, loads);
    Wire wire{1.2e3, 100e-15, 5e-15};
    EdgeResult edge = timeEdge(table, 200e-12, wire, Thresholds{}, CeffLimits{}, "linear");
    std::cout << "Ceff " << edge.ceff * 1e15 << " fF in " << edge.iterations << " iterations\n";
    auto exact = dewl::test::exactReference(3e3, 200e-12, wire);
    CHECK_THAT(edge.delay, WithinRel(exact.delay, 0.005));
    CHECK_THAT(edge.slew, WithinRel(exact.slew, 0.005));
    CHECK(edge.ceff < wire.capacitance + wire.load);
    CHECK(edge.ceff > wire.load);
}

NetSpec syntheticNet(double lengthUm) {
    NetSpec spec;
    spec.name = "synthetic";
    spec.driver = "driver";
    spec.relatedPin = "A";
    spec.layer = "met1";
    spec.lengthUm = lengthUm;
    spec.loads = {{"driver", "A", 1}};
    spec.inputSlew = 100e-12;
    return spec;
}

}  // namespace

TEST_CASE("the summed source response equals the line's own", "[net]") {
    dewl::line::Line wire(2.5, 0.3);
    Source source{{0.0, 0.05, 0.4, 0.5, 2.0, 3.5}, {0.0, 0.1, 0.9, 1.3, 1.05, 1.0}};
    using dewl::line::Quantity;
    for (auto quantity : {Quantity::FarVoltage, Quantity::NearVoltage, Quantity::NearCharge}) {
        for (double t : {0.01, 0.3, 0.45, 1.0, 2.5, 10.0, 40.0}) {
            double expected = dewl::line::pwlResponse(wire, quantity, source, t);
            CHECK_THAT(sourceResponse(wire, quantity, source, t), WithinAbs(expected, 1e-8));
        }
    }
}

TEST_CASE("the source response for many times equals the summed one", "[net]") {
    std::cout << "net: source response prepared for many times\n";
    using dewl::line::Quantity;

    // Many close breakpoints, as a characterised source has, and the sparse one above. Both sums cancel ramps far
    // larger than the response on a slow line, so they agree to rounding of those ramps.
    Source dense;
    for (int k = 0; k <= 120; ++k) {
        double share = k / 120.0;
        dense.t.push_back(0.02 + 1.6 * share * share);
        dense.v.push_back(share < 0.9 ? share * 1.04 : 0.936 + (share - 0.9) * 0.64);
    }
    Source sparse{{0.0, 0.05, 0.4, 0.5, 2.0, 3.5}, {0.0, 0.1, 0.9, 1.3, 1.05, 1.0}};
    for (const auto& [rt, ct] : {std::pair{2.5, 0.3}, std::pair{0.01, 0.0}, std::pair{50.0, 20.0}}) {
        dewl::line::Line wire(rt, ct);
        for (const Source* source : {&dense, &sparse}) {
            for (auto quantity : {Quantity::FarVoltage, Quantity::NearVoltage, Quantity::NearCharge}) {
                dewl::timing::SourceResponse prepared(wire, quantity, *source);
                std::vector<double> times = {-1.0, 0.0, 0.02, 0.021, 0.3, 0.45, 0.5, 1.0, 1.62, 2.5, 10.0, 400.0};
                times.insert(times.end(), source->t.begin(), source->t.end());
                for (double t : times) {
                    double summed = sourceResponse(wire, quantity, *source, t);
                    CHECK_THAT(prepared(t), WithinAbs(summed, 1e-12) || WithinRel(summed, 1e-10));
                }
            }
        }
    }
}

TEST_CASE("Elmore delay and t0.9 of one net match a hand calculation", "[net]") {
    // R_T = 2 kohm, R = 1 kohm, C = 100 fF, C_L = 10 fF, so RC = 100 ps, rt = 2, ct = 0.1
    Wire wire{1e3, 100e-15, 10e-15};
    Source step{{0.0, 1e-15}, {0.0, 1.0}};
    EdgeResult edge = driveLine(2e3, step, wire, Thresholds{});
    describeLine(edge, wire);

    // Elmore: R_T (C + C_L) + R (C/2 + C_L) = 220 ps + 60 ps
    CHECK_THAT(edge.elmore, WithinRel(280e-12, 1e-9));

    // Equation (4): RC [1.02 + 2.21 (rt + ct + rt ct)] = 100 ps x (1.02 + 2.21 x 2.3) = 610.3 ps
    CHECK_THAT(edge.t09Formula, WithinRel(610.3e-12, 1e-9));

    // The exact line sits near the formula, well inside a factor of two
    CHECK(edge.t09Exact > 0.9 * edge.t09Formula);
    CHECK(edge.t09Exact < 1.1 * edge.t09Formula);
    std::cout << "t0.9 exact " << edge.t09Exact * 1e12 << " ps, equation (4) " << edge.t09Formula * 1e12 << " ps\n";
}

TEST_CASE("a linear driver is timed through Ceff as the exact ramp would be", "[net]") {
    // Loads every 20 fF around Ceff, so interpolation between them adds little
    checkLinearDriver(fineLoads);
}

TEST_CASE("a linear driver on a coarse load grid is timed as the exact ramp would be", "[net][!mayfail]") {
    // Ceff falls between loads a factor of two apart, where a ramp through RC is not linear in the load
    checkLinearDriver(coarseLoads);
}

TEST_CASE("Ceff that cannot settle within its iterations fails", "[net]") {
    DriverTable table = linearTable(3e3, true);
    Wire wire{1.2e3, 100e-15, 5e-15};
    CHECK_THROWS_WITH(timeEdge(table, 200e-12, wire, Thresholds{}, CeffLimits{1, 1e-4}, "one step"),
                      ContainsSubstring("did not settle"));
    CHECK_THROWS_AS(timeEdge(table, 200e-12, wire, Thresholds{}, CeffLimits{2, 1e-4}, "two steps"), dewl::Error);
    CHECK_NOTHROW(timeEdge(table, 200e-12, wire, Thresholds{}, CeffLimits{30, 1e-4}, "default"));
}

TEST_CASE("a net just past the driver's max_capacitance fails and one just inside passes", "[net]") {
    Models models = syntheticModels();

    // 0.1 fF/um of wire plus a 2 fF rising load pin against 150 fF
    double limitLength = (150e-15 - 2e-15) / 0.1e-15;
    CHECK_NOTHROW(timeNet(models, syntheticNet(limitLength * 0.999)));
    CHECK_THROWS_WITH(timeNet(models, syntheticNet(limitLength * 1.001)), ContainsSubstring("max_capacitance"));

    // An input slew off the axis, an unknown layer or pin, and no length all fail
    NetSpec fast = syntheticNet(500);
    fast.inputSlew = 19e-12;
    CHECK_THROWS_WITH(timeNet(models, fast), ContainsSubstring("slew axis"));
    NetSpec layer = syntheticNet(500);
    layer.layer = "met9";
    CHECK_THROWS_AS(timeNet(models, layer), dewl::Error);
    NetSpec pin = syntheticNet(500);
    pin.loads = {{"driver", "B", 1}};
    CHECK_THROWS_AS(timeNet(models, pin), dewl::Error);
    CHECK_THROWS_AS(timeNet(models, syntheticNet(0.0)), dewl::Error);
}

TEST_CASE("load pins are taken at the edge they see", "[net]") {
    Models models = syntheticModels();
    NetSpec spec = syntheticNet(500);
    spec.loads = {{"driver", "A", 3}};
    spec.inputRising = true;
    CHECK_THAT(timeNet(models, spec).loadCapacitance, WithinRel(6e-15, 1e-12));
    spec.inputRising = false;
    CHECK_THAT(timeNet(models, spec).loadCapacitance, WithinRel(7.5e-15, 1e-12));
}

TEST_CASE("a path hands each stage the far-end slew and edge of the one before", "[net]") {
    Models models = syntheticModels();
    std::vector<NetSpec> stages = {syntheticNet(800), syntheticNet(300)};
    stages[1].inputSlew = 1e-9;
    PathResult path = timePath(models, stages);
    REQUIRE(path.results.size() == 2);
    CHECK_THAT(path.stages[1].inputSlew, WithinRel(path.results[0].edge.slew, 1e-12));
    CHECK(path.stages[1].inputRising == path.results[0].edge.outputRising);
    CHECK_THAT(path.delay, WithinRel(path.results[0].edge.delay + path.results[1].edge.delay, 1e-12));

    INFO("the second stage takes the far end's tail ratio, which a long wire pushes past the ramp's");
    std::printf("net: far-end tail ratio of the first stage %.4f\n", path.results[0].edge.tail);
    CHECK(path.results[0].edge.tail > 1.0 / 6.0);
    CHECK(path.results[0].edge.tail < 0.5);
    CHECK_THAT(path.stages[1].inputTail, WithinRel(path.results[0].edge.tail, 1e-12));
    CHECK(path.stages[0].inputTail == 0.0);
}

TEST_CASE("the driver model agrees with its own ngspice playback", "[net][ngspice]") {
    DriverTable table = linearTable(3e3, true);
    Wire wire{1.5e3, 120e-15, 4e-15};
    EdgeResult edge = timeEdge(table, 200e-12, wire, Thresholds{}, CeffLimits{}, "playback");
    Playback played = playBack(edge.driverResistance, edge.source, wire, Thresholds{}, "build-test/playback");
    std::cout << "playback delay " << played.delay * 1e12 << " ps against " << edge.delay * 1e12 << " ps, slew "
              << played.slew * 1e12 << " ps against " << edge.slew * 1e12 << " ps\n";
    CHECK_THAT(edge.delay, WithinRel(played.delay, 0.005));
    CHECK_THAT(edge.slew, WithinRel(played.slew, 0.005));
    CHECK_THAT(edge.cellDelay, WithinRel(played.cellDelay, 0.005));
}

TEST_CASE("dewl net names a wrong cell, corner, length or library and fails", "[net][cli]") {
    const std::string log = "build-test/net_cli.log";
    dewl::makeFolders("build-test");
    auto run = [&](const std::string& arguments) {
        std::string command = std::string(DEWL_BINARY) + " net " + arguments + " > " + log + " 2>&1";
        std::cout << "running dewl net " << arguments << "\n";
        int status = std::system(command.c_str());
        return std::make_pair(status, dewl::readFile(log));
    };
    const std::string good = "--driver sky130_fd_sc_hd__lpflow_isobufsrc_4 --load sky130_fd_sc_hd__lpflow_inputiso1p_1 ";

    auto [cellStatus, cellText] =
        run("--driver nokit_buf --load sky130_fd_sc_hd__lpflow_inputiso1p_1 --layer met2 --length 1500um");
    CHECK(cellStatus != 0);
    CHECK_THAT(cellText, ContainsSubstring("nokit_buf"));

    auto [cornerStatus, cornerText] = run(good + "--layer met2 --length 1500um --corner nokit");
    CHECK(cornerStatus != 0);
    CHECK_THAT(cornerText, ContainsSubstring("nokit"));

    auto [unitStatus, unitText] = run(good + "--layer met2 --length 1500");
    CHECK(unitStatus != 0);
    CHECK_THAT(unitText, ContainsSubstring("no unit"));

    auto [zeroStatus, zeroText] = run(good + "--layer met2 --length 0um");
    CHECK(zeroStatus != 0);
    CHECK_THAT(zeroText, ContainsSubstring("not positive"));

    auto [libraryStatus, libraryText] = run(good + "--layer met2 --length 1500um --lib build-test/no_library");
    CHECK(libraryStatus != 0);
    CHECK_THAT(libraryText, ContainsSubstring("build-test/no_library"));
}

TEST_CASE("a shaped input moves a net only through its tail ratio", "[net]") {
    std::printf("net: ramp input against shaped input on the linear driver\n");

    // Give the shaped grid a later, slower output than the ramp's: every crossing 1.5 times as far from 50 %
    DriverTable rising = linearTable(3e3, true);
    DriverTable falling = linearTable(3e3, false);
    for (DriverTable* table : {&rising, &falling})
        for (auto& row : table->shapedWaveforms[0])
            for (Waveform& waveform : row)
                for (double& time : waveform.times) time *= 1.5;
    dewl::model::ReceiverTable pins = dewl::test::rampReceiver(
        {5e-12, 2e-9}, {0.5e-15, 150e-15}, {{2e-15, 2e-15}, {2e-15, 2e-15}}, {{2e-15, 2e-15}, {2e-15, 2e-15}});
    Models shaped = dewl::test::selfLoadModels(rising, falling, dewl::test::inputPin(2e-15, 2e-15, pins, pins),
                                               150e-15, {1.0, 0.1e-15});
    Models plain = syntheticModels();
    NetSpec spec = syntheticNet(500);

    // A ramp, or a tail at the ramp's, reads the ramp grid alone
    NetResult ramp = timeNet(plain, spec);
    NetResult same = timeNet(shaped, spec);
    CHECK_THAT(same.edge.delay, WithinRel(ramp.edge.delay, 1e-12));
    CHECK_THAT(same.edge.slew, WithinRel(ramp.edge.slew, 1e-12));
    spec.inputTail = 1.0 / 6.0;
    CHECK_THAT(timeNet(shaped, spec).edge.delay, WithinRel(ramp.edge.delay, 1e-12));

    // A tail between the ramp's and the shaped grid's gives a slower edge, and the full tail slower still
    spec.inputTail = 0.3;
    NetResult half = timeNet(shaped, spec);
    spec.inputTail = 0.5;
    NetResult full = timeNet(shaped, spec);
    std::printf("net: slew %.2f ps at the ramp, %.2f ps at tail 0.3, %.2f ps at tail 0.5\n", ramp.edge.slew * 1e12,
                half.edge.slew * 1e12, full.edge.slew * 1e12);
    CHECK(half.edge.slew > ramp.edge.slew);
    CHECK(full.edge.slew > half.edge.slew);
    CHECK(full.edge.cellDelay > ramp.edge.cellDelay);

    // Past the shaped grid's tail the shaped grid holds
    spec.inputTail = 0.6;
    CHECK_THAT(timeNet(shaped, spec).edge.slew, WithinRel(full.edge.slew, 1e-12));
}
