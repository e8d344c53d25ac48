// drivers.json, Liberty pins and fit tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <filesystem>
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

const std::string folder = "build-test/driver_files";

using dewl::test::exactReference;
using dewl::test::linearArc;

// The linear cell's slews and loads
const std::vector<double> arcSlews = {20e-12, 300e-12};
const std::vector<double> arcLoads = {1e-15, 30e-15, 100e-15, 250e-15};

// R_T fitted at the slower slew against three exact wires behind 3 kohm
double fittedResistance(const characterise::LumpedArc& arc) {
    std::vector<characterise::FitReference> references;
    const std::pair<double, double> wires[] = {{1.8e3, 170e-15}, {300.0, 25e-15}, {800.0, 90e-15}};
    for (auto [resistance, capacitance] : wires)
        references.push_back(exactReference(3e3, arc.slews[1], {resistance, capacitance, 2e-15}));
    double fitted = characterise::fitResistance(arc, 1, references, timing::Thresholds{}).resistance;
    std::cout << "fitted R_T " << fitted << " ohm against 3000 ohm\n";
    return fitted;
}

views::DriverFile oneArcFile(double resistance) {
    views::DriverFile file;
    file.corner = "tt";
    file.vdd = 1.8;
    views::DriverEntry entry;
    entry.table = characterise::buildTable(linearArc(resistance, arcSlews, arcLoads), {resistance, resistance});
    file.entries.push_back(entry);
    return file;
}

}  // namespace

TEST_CASE("R_T is written in kilohms and read back in ohms", "[drivers]") {
    writeDrivers(folder + "/drivers.json", oneArcFile(4e3));
    std::string text = readFile(folder + "/drivers.json");
    CHECK(text.find("\"resistance\":\"kohm\"") != std::string::npos);
    CHECK(text.find("\"resistance_kohm\"") != std::string::npos);
    views::DriverFile read = views::readDrivers(folder + "/drivers.json");
    REQUIRE(read.entries.size() == 1);
    CHECK_THAT(read.entries[0].table.resistance[0], WithinRel(4e3, 1e-12));

    // A file written elsewhere with 2.5 kohm reads as 2500 ohm
    std::string edited = text;
    size_t at = edited.find("\"resistance_kohm\"");
    size_t open = edited.find('[', at), close = edited.find(']', at);
    edited.replace(open, close - open + 1, "[2.5, 2.5]");
    writeFileAtomic(folder + "/edited.json", edited);
    CHECK_THAT(views::readDrivers(folder + "/edited.json").entries[0].table.resistance[1], WithinRel(2500.0, 1e-12));
}

TEST_CASE("a missing or garbled drivers.json fails", "[drivers]") {
    writeDrivers(folder + "/good.json", oneArcFile(3e3));
    std::string text = readFile(folder + "/good.json");
    CHECK_THROWS_AS(views::readDrivers(folder + "/absent.json"), Error);

    writeFileAtomic(folder + "/cut.json", text.substr(0, text.size() / 2));
    CHECK_THROWS_AS(views::readDrivers(folder + "/cut.json"), Error);

    std::string ohms = text;
    ohms.replace(ohms.find("\"kohm\""), 6, "\"ohm\"");
    writeFileAtomic(folder + "/ohms.json", ohms);
    CHECK_THROWS_AS(views::readDrivers(folder + "/ohms.json"), Error);

    std::string shortAxis = text;
    size_t at = shortAxis.find("\"slews_ns\"");
    shortAxis.replace(shortAxis.find('[', at), shortAxis.find(']', at) - shortAxis.find('[', at) + 1, "[0.02]");
    writeFileAtomic(folder + "/short.json", shortAxis);
    CHECK_THROWS_AS(views::readDrivers(folder + "/short.json"), Error);
}

TEST_CASE("the error ratio uses 5 % or 2 ps, whichever is larger", "[fit]") {
    CHECK_THAT(characterise::errorRatio(105.1e-12, 100e-12), WithinRel(1.02, 1e-9));
    CHECK(characterise::errorRatio(104.9e-12, 100e-12) < 1.0);
    CHECK_THAT(characterise::errorRatio(12.1e-12, 10e-12), WithinRel(1.05, 1e-9));
    CHECK(characterise::errorRatio(11.9e-12, 10e-12) < 1.0);
    CHECK(characterise::errorRatio(94.9e-12, 100e-12) < -1.0);
}

TEST_CASE("a fit net is past 3 % or 1.2 ps, whichever is larger", "[fit]") {
    CHECK(characterise::pastFitShare(103.1e-12, 100e-12));
    CHECK_FALSE(characterise::pastFitShare(102.9e-12, 100e-12));
    CHECK(characterise::pastFitShare(96.9e-12, 100e-12));
    CHECK(characterise::pastFitShare(11.3e-12, 10e-12));
    CHECK_FALSE(characterise::pastFitShare(11.1e-12, 10e-12));
}

TEST_CASE("the worst fit error is the largest in size, in either order", "[fit]") {
    views::FitSlew slew;
    slew.nets = {{"met1", 300, 2e-15, 0.01, -0.03}, {"met2", 2000, 2e-15, -0.02, 0.02}};
    auto worst = characterise::worstErrors(slew);
    CHECK(worst.first == -0.02);
    CHECK(worst.second == -0.03);
    std::swap(slew.nets[0], slew.nets[1]);
    worst = characterise::worstErrors(slew);
    CHECK(worst.first == -0.02);
    CHECK(worst.second == -0.03);
}

TEST_CASE("the least cost is picked in either order, the first of equal ones", "[fit]") {
    CHECK(characterise::leastIndex({3.0, 1.0, 2.0}) == 1);
    CHECK(characterise::leastIndex({1.0, 3.0, 2.0}) == 0);
    CHECK(characterise::leastIndex({2.0, 3.0, 1.0}) == 2);
    CHECK(characterise::leastIndex({1.0, 1.0}) == 0);
    CHECK_THROWS_AS(characterise::leastIndex({}), Error);
}

TEST_CASE("the fit recovers the resistance of a linear driver", "[fit]") {
    // References from the exact linear driver: a ramp behind 3 kohm, with loads every 10 fF up to 200 fF
    std::vector<double> loads = {1e-15};
    for (int k = 1; k <= 20; ++k) loads.push_back(k * 10e-15);
    CHECK_THAT(fittedResistance(linearArc(3e3, arcSlews, loads)), WithinRel(3e3, 0.02));
}

TEST_CASE("the fit recovers the resistance of a linear driver on a coarse load grid", "[fit][!mayfail]") {
    // References from the exact linear driver: a ramp behind 3 kohm, with loads up to 3.3 times apart
    CHECK_THAT(fittedResistance(linearArc(3e3, arcSlews, arcLoads)), WithinRel(3e3, 0.02));
}

TEST_CASE("fit nets and lumped waveforms that are garbled fail", "[fit]") {
    writeFileAtomic(folder + "/nets.csv", "# fit nets\ndriver,layer,length_um,load_ff\ncell,met1,300,2\n");
    CHECK(characterise::readFitNets(folder + "/nets.csv").size() == 1);
    writeFileAtomic(folder + "/bad.csv", "driver,layer,length_um,load_ff\ncell,met1,3x0,2\n");
    CHECK_THROWS_AS(characterise::readFitNets(folder + "/bad.csv"), Error);
    writeFileAtomic(folder + "/header.csv", "cell,met1,300,2\n");
    CHECK_THROWS_AS(characterise::readFitNets(folder + "/header.csv"), Error);
    CHECK_THROWS_AS(characterise::readFitNets(folder + "/absent.csv"), Error);

    writeFileAtomic(folder + "/lumped.json",
                    "{\"corner\": \"tt\", \"vdd\": 1.8, \"cells\": [{\"cell\": \"x\", \"arcs\": [{\"related_pin\": \"A\"}]}]}");
    CHECK_THROWS_AS(characterise::readLumpedWaveforms(folder + "/lumped.json"), Error);
    writeFileAtomic(folder + "/lumped.json", "{\"corner\": \"tt\", ");
    CHECK_THROWS_AS(characterise::readLumpedWaveforms(folder + "/lumped.json"), Error);
}
