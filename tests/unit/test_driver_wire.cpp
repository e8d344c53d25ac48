// Driver model along the wire
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <cmath>
#include <iostream>

#include "char/driver.hpp"
#include "shared.hpp"
#include "timing/engine.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "views/drivers.hpp"

using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using namespace dewl;

namespace {

const std::string folder = "build-test/driver_wire";

// Ohms per farad of one layer family, and a wire capacitance that leaves a net inside it
constexpr double kFamily = 10e15;
constexpr double kWire = 100e-15;

using dewl::test::exactReference;
using dewl::test::linearArc;

// Three slews by three wire knots, every entry its own value
timing::DriverTable kneeTable() {
    timing::DriverTable table = linearArc(2e3, {10e-12, 100e-12, 1000e-12}, {1e-15, 30e-15, 100e-15});
    characterise::setResistance(table, {1e3, 2e3, 4e3}, 0.6);
    table.wireResistances = {100.0, 1000.0, 3000.0};
    table.wireRatios = {kFamily, kFamily, kFamily};
    table.resistanceScale = {{1.9, 1.4, 1.0}, {1.7, 1.3, 1.1}, {1.5, 1.2, 0.9}};
    table.matchLevels = {{0.50, 0.62, 0.81}, {0.53, 0.66, 0.77}, {0.57, 0.70, 0.88}};
    timing::checkTable(table, "knee");
    return table;
}

double alongWire(const std::vector<double>& row, double wireResistance) {
    if (wireResistance <= 1000.0) return row[0] + std::log(wireResistance / 100.0) / std::log(10.0) * (row[1] - row[0]);
    return row[1] + std::log(wireResistance / 1000.0) / std::log(3.0) * (row[2] - row[1]);
}

// Two wire knots, at 500 and 2000 ohm, on the linear cell behind 3 kohm
timing::DriverTable twoKnotTable(const timing::DriverTable& arc) {
    timing::DriverTable table = arc;
    characterise::setResistance(table, {3e3, 3e3}, 0.6);
    table.wireResistances = {500.0, 2000.0};
    table.wireRatios = {kFamily, kFamily};
    table.resistanceScale = {{1.2, 0.8}, {1.3, 0.7}};
    table.matchLevels = {{0.55, 0.75}, {0.60, 0.80}};
    return table;
}

}  // namespace

TEST_CASE("R_T and the match level interpolate along the wire off the grid in both axes", "[driver]") {
    timing::DriverTable table = kneeTable();

    // Last interval of both axes
    double slew = 700e-12, wire = 2200.0;
    double u = (slew - 100e-12) / 900e-12;
    double expected = (1 - u) * 2e3 * alongWire(table.resistanceScale[1], wire) +
                      u * 4e3 * alongWire(table.resistanceScale[2], wire);
    double level = (1 - u) * alongWire(table.matchLevels[1], wire) + u * alongWire(table.matchLevels[2], wire);
    std::cout << "wire: R_T " << timing::driveResistance(table, slew, wire, kWire) << " ohm against " << expected << "\n";
    CHECK_THAT(timing::driveResistance(table, slew, wire, kWire), WithinRel(expected, 1e-12));
    CHECK_THAT(timing::driveMatchLevel(table, slew, wire, kWire), WithinRel(level, 1e-12));

    // First interval of both axes
    slew = 40e-12;
    wire = 400.0;
    u = (slew - 10e-12) / 90e-12;
    expected = (1 - u) * 1e3 * alongWire(table.resistanceScale[0], wire) +
               u * 2e3 * alongWire(table.resistanceScale[1], wire);
    level = (1 - u) * alongWire(table.matchLevels[0], wire) + u * alongWire(table.matchLevels[1], wire);
    CHECK_THAT(timing::driveResistance(table, slew, wire, kWire), WithinRel(expected, 1e-12));
    CHECK_THAT(timing::driveMatchLevel(table, slew, wire, kWire), WithinRel(level, 1e-12));

    // On a knot, and held at the end knots
    CHECK_THAT(timing::driveResistance(table, 100e-12, 1000.0, kWire), WithinRel(2e3 * 1.3, 1e-12));
    CHECK_THAT(timing::driveResistance(table, 100e-12, 20.0, kWire), WithinRel(2e3 * 1.7, 1e-12));
    CHECK_THAT(timing::driveResistance(table, 100e-12, 9000.0, kWire), WithinRel(2e3 * 1.1, 1e-12));
    CHECK_THAT(timing::driveMatchLevel(table, 1000e-12, 9000.0, kWire), WithinRel(0.88, 1e-12));

    // Off the slew axis is an error
    CHECK_THROWS_AS(timing::driveResistance(table, 1001e-12, 1000.0, kWire), Error);
    CHECK_THROWS_AS(timing::driveMatchLevel(table, 9e-12, 1000.0, kWire), Error);

    // Without knots the slew's own values hold
    table.wireResistances.clear();
    table.resistanceScale.clear();
    table.matchLevels.clear();
    CHECK_THAT(timing::driveResistance(table, 550e-12, 2200.0, kWire), WithinRel(3e3, 1e-12));
    CHECK(timing::driveMatchLevel(table, 550e-12, 2200.0, kWire) == 0.6);
}

TEST_CASE("R_T follows the knots of the wire's own layer family", "[driver]") {
    // A thick layer's knots at 100 and 620 ohm and a thin layer's at 375 ohm between them, every value its own
    constexpr double thick = 1.8e15, thin = 10.5e15;
    timing::DriverTable table = linearArc(2e3, {10e-12, 100e-12}, {1e-15, 30e-15, 100e-15});
    characterise::setResistance(table, {1e3, 2e3}, 0.6);
    table.wireResistances = {100.0, 375.0, 620.0};
    table.wireRatios = {thick, thin, thick};
    table.resistanceScale = {{0.69, 0.68, 0.26}, {0.71, 0.66, 0.25}};
    table.matchLevels = {{0.73, 0.74, 0.76}, {0.72, 0.75, 0.78}};
    timing::checkTable(table, "families");

    // A thick wire at 548 ohm reads between its own knots, past the thin knot, in the log of its resistance
    double share = std::log(548.0 / 100.0) / std::log(620.0 / 100.0);
    double thickScale = 0.69 + share * (0.26 - 0.69);
    std::cout << "families: thick wire R_T " << timing::driveResistance(table, 10e-12, 548.0, 548.0 / thick)
              << " ohm against " << 1e3 * thickScale << "\n";
    CHECK_THAT(timing::driveResistance(table, 10e-12, 548.0, 548.0 / thick), WithinRel(1e3 * thickScale, 1e-12));
    CHECK_THAT(timing::driveMatchLevel(table, 100e-12, 548.0, 548.0 / thick),
               WithinRel(0.72 + share * (0.78 - 0.72), 1e-12));

    // A thin wire holds its one knot at either side of it
    CHECK_THAT(timing::driveResistance(table, 10e-12, 548.0, 548.0 / thin), WithinRel(680.0, 1e-12));
    CHECK_THAT(timing::driveResistance(table, 100e-12, 200.0, 200.0 / (2 * thin)), WithinRel(1320.0, 1e-12));

    // Between the families in the log of the ohms per farad, in the last slew interval
    double ratio = 4e15;
    double across = std::log(ratio / thick) / std::log(thin / thick);
    double slew = 70e-12;
    double u = (slew - 10e-12) / 90e-12;
    auto mixed = [&](size_t i, double base) {
        double thickValue = table.resistanceScale[i][0] + share * (table.resistanceScale[i][2] - table.resistanceScale[i][0]);
        return base * (thickValue + across * (table.resistanceScale[i][1] - thickValue));
    };
    double expected = (1 - u) * mixed(0, 1e3) + u * mixed(1, 2e3);
    std::cout << "families: between the layers R_T " << timing::driveResistance(table, slew, 548.0, 548.0 / ratio)
              << " ohm against " << expected << "\n";
    CHECK_THAT(timing::driveResistance(table, slew, 548.0, 548.0 / ratio), WithinRel(expected, 1e-12));

    // Past the thickest family, the thick knots hold; a wire without capacitance is refused
    CHECK_THAT(timing::driveResistance(table, 10e-12, 548.0, 548.0 / (thick / 3)),
               WithinRel(1e3 * thickScale, 1e-12));
    CHECK_THROWS_AS(timing::driveResistance(table, 10e-12, 548.0, 0.0), Error);

    // The same knots listed with the families swapped in order read alike
    timing::DriverTable swapped = table;
    swapped.wireRatios = {thin, thick, thin};
    timing::checkTable(swapped, "swapped families");
    CHECK_THAT(timing::driveResistance(swapped, 10e-12, 375.0, 375.0 / thick), WithinRel(680.0, 1e-12));
    CHECK_THAT(timing::driveResistance(swapped, 10e-12, 548.0, 548.0 / thin),
               WithinRel(1e3 * (0.69 + std::log(548.0 / 100.0) / std::log(620.0 / 100.0) * (0.26 - 0.69)), 1e-12));
}

TEST_CASE("a table with garbled wire knots is refused", "[driver]") {
    timing::DriverTable good = kneeTable();
    timing::DriverTable table = good;
    table.wireResistances = {100.0, 3000.0, 1000.0};
    CHECK_THROWS_AS(timing::checkTable(table, "falling knots"), Error);
    table.wireResistances = {0.0, 1000.0, 3000.0};
    CHECK_THROWS_AS(timing::checkTable(table, "zero knot"), Error);
    table = good;
    table.resistanceScale[2].pop_back();
    CHECK_THROWS_AS(timing::checkTable(table, "short row"), Error);
    table = good;
    table.resistanceScale[1][1] = 0.0;
    CHECK_THROWS_AS(timing::checkTable(table, "zero R_T"), Error);
    table = good;
    table.matchLevels[0][2] = 1.0;
    CHECK_THROWS_AS(timing::checkTable(table, "match at the rail"), Error);
    table = good;
    table.matchLevels.pop_back();
    CHECK_THROWS_AS(timing::checkTable(table, "missing slew"), Error);
    table = good;
    table.wireResistances.clear();
    CHECK_THROWS_AS(timing::checkTable(table, "rows without knots"), Error);
    table = good;
    table.wireRatios.pop_back();
    CHECK_THROWS_AS(timing::checkTable(table, "a knot without its family"), Error);
    table = good;
    table.wireRatios[1] = 0.0;
    CHECK_THROWS_AS(timing::checkTable(table, "a family without ohms per farad"), Error);

    // Two knots may share a resistance in two families, never in one
    table = good;
    table.wireResistances = {100.0, 1000.0, 1000.0};
    CHECK_THROWS_AS(timing::checkTable(table, "equal knots of one family"), Error);
    table.wireRatios = {kFamily, kFamily, 2 * kFamily};
    CHECK_NOTHROW(timing::checkTable(table, "equal knots of two families"));
    table.wireResistances = {100.0, 1000.0, 900.0};
    CHECK_THROWS_AS(timing::checkTable(table, "falling knots of two families"), Error);
}

TEST_CASE("a driver model file keeps R_T along the wire as a share of the slew's R_T", "[drivers]") {
    std::cout << "drivers: R_T along the wire\n";
    views::DriverCell cell;
    cell.corner = "tt";
    cell.vdd = 1.8;
    cell.arcs.push_back(kneeTable());
    cell.cell = cell.arcs[0].cell;
    views::writeDriverCell(folder + "/knots.bin", cell);
    const timing::DriverTable read = views::readDriverCell(folder + "/knots.bin").arcs.at(0);
    CHECK_THAT(read.wireResistances[2], WithinRel(3000.0, 1e-12));
    CHECK_THAT(read.wireLimit, WithinRel(kneeTable().wireLimit, 1e-12));
    CHECK_THAT(timing::driveResistance(read, 700e-12, 2200.0, kWire),
               WithinRel(timing::driveResistance(kneeTable(), 700e-12, 2200.0, kWire), 1e-12));
    CHECK_THAT(timing::driveMatchLevel(read, 40e-12, 400.0, kWire),
               WithinRel(timing::driveMatchLevel(kneeTable(), 40e-12, 400.0, kWire), 1e-12));

    // R_T along the wire follows the slew's R_T
    timing::DriverTable doubled = kneeTable();
    for (double& resistance : doubled.resistance) resistance *= 2;
    cell.arcs = {doubled};
    views::writeDriverCell(folder + "/doubled.bin", cell);
    CHECK_THAT(timing::driveResistance(views::readDriverCell(folder + "/doubled.bin").arcs.at(0), 700e-12, 2200.0, kWire),
               WithinRel(2 * timing::driveResistance(kneeTable(), 700e-12, 2200.0, kWire), 1e-12));

    // A row one knot short is never written
    timing::DriverTable shortRow = kneeTable();
    shortRow.resistanceScale[0].pop_back();
    cell.arcs = {shortRow};
    CHECK_THROWS_AS(views::driverCellBytes(cell), Error);
}

TEST_CASE("fit nets group by wire resistance within a quarter", "[fit]") {
    auto reference = [](double resistance) {
        characterise::FitReference value;
        value.wire = {resistance, resistance / kFamily, 2e-15};
        return value;
    };

    // 1250 ohm lies just inside a quarter above 1000, 1251 just past it
    std::vector<characterise::FitReference> references = {reference(1251.0), reference(300.0), reference(1000.0),
                                                           reference(1250.0)};
    auto groups = characterise::wireGroups(references);
    REQUIRE(groups.size() == 3);
    CHECK(groups[0] == std::vector<size_t>{1});
    CHECK(groups[1] == std::vector<size_t>{2, 3});
    CHECK(groups[2] == std::vector<size_t>{0});

    // The same nets in the other order group alike
    std::vector<characterise::FitReference> reversed(references.rbegin(), references.rend());
    groups = characterise::wireGroups(reversed);
    REQUIRE(groups.size() == 3);
    CHECK(groups[0] == std::vector<size_t>{2});
    CHECK(groups[1] == std::vector<size_t>{1, 0});
    CHECK(groups[2] == std::vector<size_t>{3});

    references.push_back(reference(0.0));
    CHECK_THROWS_AS(characterise::wireGroups(references), Error);
}

TEST_CASE("fit nets of two layer families never share a knot", "[fit]") {
    auto reference = [](double resistance, double capacitance) {
        characterise::FitReference value;
        value.wire = {resistance, capacitance, 2e-15};
        return value;
    };

    // A short thin wire and a long thick one within a quarter in resistance, and a thick wire just past a quarter in
    // ohms per farad (1.25 * 1.8 = 2.25 ohm/fF) from the first
    std::vector<characterise::FitReference> references = {reference(375.0, 36e-15), reference(400.0, 222e-15),
                                                           reference(100.0, 100.0 / 1.8e15),
                                                           reference(450.0, 450.0 / 2.26e15)};
    auto groups = characterise::wireGroups(references);
    REQUIRE(groups.size() == 4);
    CHECK(groups[0] == std::vector<size_t>{2});
    CHECK(groups[1] == std::vector<size_t>{0});
    CHECK(groups[2] == std::vector<size_t>{1});
    CHECK(groups[3] == std::vector<size_t>{3});
    CHECK_THAT(characterise::familyRatio(references, groups[2]), WithinRel(1.8e15, 1e-12));
    CHECK_THAT(characterise::familyRatio(references, groups[1]), WithinRel(375.0 / 36e-15, 1e-12));

    // Just inside a quarter the thick wires share their family and, within a quarter in resistance, a knot
    references[3] = reference(450.0, 450.0 / 2.24e15);
    groups = characterise::wireGroups(references);
    REQUIRE(groups.size() == 3);
    CHECK(groups[2] == std::vector<size_t>{1, 3});
    CHECK_THAT(characterise::familyRatio(references, groups[2]), WithinRel(1.8e15, 1e-12));

    // A wire without capacitance is refused
    references.push_back(reference(300.0, 0.0));
    CHECK_THROWS_AS(characterise::wireGroups(references), Error);
}

TEST_CASE("a knot fit recovers the resistance of a linear driver", "[fit]") {
    std::vector<double> loads = {1e-15};
    for (int k = 1; k <= 20; ++k) loads.push_back(k * 10e-15);
    timing::DriverTable arc = linearArc(3e3, {20e-12, 300e-12}, loads);
    std::vector<characterise::FitReference> references = {exactReference(3e3, arc.slews[1], {1.8e3, 170e-15, 2e-15}),
                                                           exactReference(3e3, arc.slews[1], {800.0, 90e-15, 2e-15})};
    characterise::KnotFit start;
    start.resistance = 1.5e3;
    start.matchLevel = 0.65;
    characterise::KnotFit fit = characterise::fitKnot(arc, 1, references, timing::Thresholds{}, start);
    std::cout << "knot fit: R_T " << fit.resistance << " ohm against 3000 ohm, match " << fit.matchLevel << "\n";
    CHECK_THAT(fit.resistance, WithinRel(3e3, 0.02));

    // A near-lumped wire leaves the cost flat, so the anchor decides
    std::vector<characterise::FitReference> lumped = {exactReference(3e3, arc.slews[1], {5.0, 90e-15, 2e-15})};
    characterise::KnotFit anchor;
    anchor.resistance = 5e3;
    anchor.matchLevel = 0.8;
    fit = characterise::fitKnot(arc, 1, lumped, timing::Thresholds{}, start, &anchor);
    std::cout << "knot fit: flat wire R_T " << fit.resistance << " ohm, match " << fit.matchLevel << "\n";
    CHECK_THAT(fit.resistance, WithinRel(5e3, 0.1));
    CHECK_THAT(fit.matchLevel, WithinAbs(0.8, 0.03));

    CHECK_THROWS_AS(characterise::fitKnot(arc, 1, {}, timing::Thresholds{}, start), Error);
}

TEST_CASE("a net is timed at R_T and match level of its own wire", "[net]") {
    timing::DriverTable arc = linearArc(3e3, {20e-12, 300e-12}, {1e-15, 30e-15, 100e-15, 250e-15});
    timing::DriverTable table = twoKnotTable(arc);
    timing::checkTable(table, "knots");

    // Halfway between the knots in log resistance at the first slew: R_T 3 kohm times 1.0, match 0.65
    timing::Wire wire{1000.0, 120e-15, 4e-15};
    timing::EdgeResult knotted =
        timing::timeEdge(table, arc.slews[0], wire, timing::Thresholds{}, timing::CeffLimits{}, "knots");
    timing::DriverTable slewOnly = arc;
    characterise::setResistance(slewOnly, {3e3, 3e3}, 0.65);
    timing::EdgeResult plain =
        timing::timeEdge(slewOnly, arc.slews[0], wire, timing::Thresholds{}, timing::CeffLimits{}, "plain");
    std::cout << "wire: delay " << knotted.delay * 1e12 << " ps against " << plain.delay * 1e12 << " ps\n";
    CHECK_THAT(knotted.driverResistance, WithinRel(3e3, 1e-12));
    CHECK_THAT(knotted.delay, WithinRel(plain.delay, 1e-9));
    CHECK_THAT(knotted.slew, WithinRel(plain.slew, 1e-9));
    CHECK_THAT(knotted.ceff, WithinRel(plain.ceff, 1e-9));

    // A knot of lower R_T speeds the far end up
    table.resistanceScale[0] = {0.5, 0.5};
    timing::EdgeResult faster =
        timing::timeEdge(table, arc.slews[0], wire, timing::Thresholds{}, timing::CeffLimits{}, "faster");
    CHECK(faster.slew < knotted.slew);
}

TEST_CASE("a wire past the most resistive fit net is refused", "[net]") {
    timing::DriverTable arc = linearArc(3e3, {20e-12, 300e-12}, {1e-15, 30e-15, 100e-15, 250e-15});
    timing::DriverTable table = twoKnotTable(arc);
    table.wireLimit = 2000.0;

    // Just inside the most resistive fit net is timed, just past it names the limit
    timing::Wire inside{2000.0 * 0.999, 120e-15, 4e-15};
    CHECK_NOTHROW(timing::timeEdge(table, arc.slews[0], inside, timing::Thresholds{}, timing::CeffLimits{}, "inside"));
    timing::Wire past{2000.0 * 1.001, 120e-15, 4e-15};
    try {
        timing::timeEdge(table, arc.slews[0], past, timing::Thresholds{}, timing::CeffLimits{}, "past");
        FAIL("a wire past the top knot was timed");
    } catch (const Error& error) {
        std::string message = error.what();
        std::cout << "wire: " << message << "\n";
        CHECK(message.find("past") != std::string::npos);
        CHECK(message.find("2000") != std::string::npos);
    }

    // A wire shorter than the first knot keeps the first knot's values
    timing::Wire shorter{100.0, 12e-15, 4e-15};
    CHECK_NOTHROW(timing::timeEdge(table, arc.slews[0], shorter, timing::Thresholds{}, timing::CeffLimits{}, "short"));
}
