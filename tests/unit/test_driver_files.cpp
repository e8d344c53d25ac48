// Driver model files, Liberty pins and fit tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <cstring>
#include <filesystem>
#include <iostream>

#include "char/driver.hpp"
#include "char/lumped.hpp"
#include "shared.hpp"
#include "timing/engine.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "views/drivers.hpp"

using Catch::Matchers::ContainsSubstring;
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
double fittedResistance(const model::DriverTable& arc) {
    std::vector<characterise::FitReference> references;
    const std::pair<double, double> wires[] = {{1.8e3, 170e-15}, {300.0, 25e-15}, {800.0, 90e-15}};
    for (auto [resistance, capacitance] : wires)
        references.push_back(exactReference(3e3, arc.slews[1], {resistance, capacitance, 2e-15}));
    double fitted = characterise::fitResistance(arc, 1, references, timing::Thresholds{}).resistance;
    std::cout << "fitted R_T " << fitted << " ohm against 3000 ohm\n";
    return fitted;
}

views::DriverCell oneArcCell(double resistance) {
    views::DriverCell cell;
    cell.corner = "tt";
    cell.vdd = 1.8;
    cell.arcs.push_back(dewl::test::linearTable(resistance, arcSlews, arcLoads));
    cell.cell = cell.arcs[0].cell;
    return cell;
}

// Where the bytes of one double first stand in a file, or npos
size_t findDouble(const std::string& bytes, double value) {
    std::string pattern(sizeof value, '\0');
    std::memcpy(pattern.data(), &value, sizeof value);
    return bytes.find(pattern);
}

// The bytes before the checksum, with a fresh checksum after them
std::string resealed(std::string body) {
    uint64_t sum = views::driverChecksum(body);
    body.append(reinterpret_cast<const char*>(&sum), sizeof sum);
    return body;
}

std::string unsealed(const std::string& bytes) { return bytes.substr(0, bytes.size() - sizeof(uint64_t)); }

}  // namespace

TEST_CASE("a driver model file reads back exactly, with its lumped waveforms worked out", "[drivers]") {
    std::cout << "drivers: round trip of one cell\n";
    views::DriverCell cell = oneArcCell(4e3);
    views::writeDriverCell(folder + "/round.bin", cell);
    views::DriverCell back = views::readDriverCell(folder + "/round.bin");
    CHECK(back.corner == "tt");
    CHECK(back.vdd == 1.8);
    CHECK(back.cell == cell.cell);
    REQUIRE(back.arcs.size() == 1);
    const timing::DriverTable& written = cell.arcs[0];
    const timing::DriverTable& read = back.arcs[0];
    CHECK(read.relatedPin == written.relatedPin);
    CHECK(read.inputRising == written.inputRising);
    CHECK(read.outputRising == written.outputRising);
    REQUIRE(read.sources.size() == written.sources.size());
    for (size_t i = 0; i < read.slews.size(); ++i) {
        CHECK_THAT(read.slews[i], WithinRel(written.slews[i], 1e-15));
        CHECK_THAT(read.resistance[i], WithinRel(written.resistance[i], 1e-15));
        for (size_t j = 0; j < read.loads.size(); ++j) {
            REQUIRE(read.sources[i][j].t.size() == written.sources[i][j].t.size());
            for (size_t k = 0; k < read.sources[i][j].t.size(); ++k) {
                CHECK_THAT(read.sources[i][j].t[k], WithinRel(written.sources[i][j].t[k], 1e-15));
                CHECK(read.sources[i][j].v[k] == written.sources[i][j].v[k]);
            }
        }
    }

    // The stored waveforms are those a reader would work out from the stored sources
    timing::DriverTable recovered = read;
    recovered.waveforms.clear();
    timing::recoverWaveforms(recovered);
    for (size_t i = 0; i < read.slews.size(); ++i)
        for (size_t j = 0; j < read.loads.size(); ++j) CHECK(read.waveforms[i][j].times == recovered.waveforms[i][j].times);
}

TEST_CASE("R_T is written in kilohms and read back in ohms", "[drivers]") {
    std::cout << "drivers: R_T in kilohms\n";
    std::string bytes = views::driverCellBytes(oneArcCell(4e3));
    CHECK(findDouble(bytes, 4.0) != std::string::npos);
    CHECK(findDouble(bytes, 4e3) == std::string::npos);

    // A file whose R_T reads 2.5 kohm gives 2500 ohm
    std::string edited = unsealed(bytes);
    double kilohms = 2.5;
    for (size_t at = findDouble(edited, 4.0); at != std::string::npos; at = findDouble(edited, 4.0))
        std::memcpy(edited.data() + at, &kilohms, sizeof kilohms);
    writeFileAtomic(folder + "/edited.bin", resealed(edited));
    CHECK_THAT(views::readDriverCell(folder + "/edited.bin").arcs[0].resistance[1], WithinRel(2500.0, 1e-12));
}

TEST_CASE("a missing, cut or garbled driver model file fails", "[drivers]") {
    std::cout << "drivers: broken files\n";
    std::string bytes = views::driverCellBytes(oneArcCell(3e3));
    CHECK_THROWS_WITH(views::readDriverCell(folder + "/absent.bin"), ContainsSubstring("absent.bin"));

    auto fails = [&](const std::string& name, const std::string& text, const std::string& why) {
        writeFileAtomic(folder + "/" + name, text);
        CHECK_THROWS_WITH(views::readDriverCell(folder + "/" + name), ContainsSubstring(name) && ContainsSubstring(why));
    };
    fails("cut.bin", bytes.substr(0, bytes.size() / 2), "checksum");
    fails("stub.bin", bytes.substr(0, 20), "cut short");
    std::string flipped = bytes;
    flipped[flipped.size() / 3] ^= 0x01;
    fails("flipped.bin", flipped, "checksum");
    fails("text.bin", "{\"corner\": \"tt\"}", "not a dewl driver model file");

    // Consistent checksums around bad contents
    std::string body = unsealed(bytes);
    fails("trailing.bin", resealed(body + "x"), "bytes after the last arc");
    std::string version = body;
    version[18] = 9;
    fails("version.bin", resealed(version), "another version");
    fails("short.bin", resealed(body.substr(0, body.size() - 8)), "cut short");
}

TEST_CASE("a table that does not check, or an arc of another cell, is never written", "[drivers]") {
    std::cout << "drivers: refusing bad tables\n";
    views::DriverCell cell = oneArcCell(3e3);
    cell.arcs[0].resistance.pop_back();
    CHECK_THROWS_WITH(views::driverCellBytes(cell), ContainsSubstring("one R_T per slew"));
    cell = oneArcCell(3e3);
    cell.cell = "nokit_inv_1";
    CHECK_THROWS_WITH(views::driverCellBytes(cell), ContainsSubstring("belongs to"));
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

TEST_CASE("lumped.json reads back as driver tables with waveforms and no R_T", "[fit]") {
    std::cout << "fit: lumped.json of the inverter read back\n";
    model::LibraryModel library = dewl::test::inverterLibrary({}, {});
    writeFileAtomic(folder + "/inverter.json", characterise::lumpedJson(library));
    views::DriverFile file = characterise::readLumpedWaveforms(folder + "/inverter.json");
    CHECK(file.corner == "tt");
    CHECK(file.vdd == 1.8);
    const model::CellModel& cell = library.cells.at(0);
    REQUIRE(file.entries.size() == cell.edges.size());
    for (size_t k = 0; k < cell.edges.size(); ++k) {
        const model::EdgeTables& edge = cell.edges[k];
        const model::DriverTable& table = file.entries[k].table;
        std::string arc = table.cell + " " + table.relatedPin + " " + table.pin;
        CHECK(arc == cell.name + " " + edge.relatedPin + " " + edge.pin);
        CHECK((table.inputRising == edge.inputRising && table.outputRising == edge.outputRising));

        // Axes in seconds and farads, a waveform at every grid point
        REQUIRE(table.slews.size() == edge.slews.size());
        REQUIRE(table.loads.size() == edge.loads.size());
        CHECK_THAT(table.slews.back(), WithinRel(edge.slews.back(), 1e-12));
        CHECK_THAT(table.loads.back(), WithinRel(edge.loads.back(), 1e-12));
        REQUIRE(table.waveforms.size() == edge.slews.size());
        for (const auto& row : table.waveforms) {
            REQUIRE(row.size() == edge.loads.size());
            for (const model::Waveform& waveform : row) CHECK(waveform.times.size() == model::waveformLevels().size());
        }

        // The fit sets R_T and the sources later
        CHECK(table.resistance.empty());
        CHECK(table.sources.empty());
        CHECK(file.entries[k].fit.empty());
    }
}

TEST_CASE("R_T is set only on a table with one value per slew and every waveform", "[fit]") {
    model::DriverTable table = linearArc(3e3, arcSlews, arcLoads);
    CHECK_THROWS_AS(characterise::setResistance(table, {3e3}), Error);
    CHECK_THROWS_AS(characterise::setResistance(table, {3e3, 3e3, 3e3}), Error);
    model::DriverTable shortRow = table;
    shortRow.waveforms[1].pop_back();
    CHECK_THROWS_AS(characterise::setResistance(shortRow, {3e3, 3e3}), Error);
    model::DriverTable empty = table;
    empty.waveforms.clear();
    CHECK_THROWS_AS(characterise::setResistance(empty, {3e3, 3e3}), Error);

    characterise::setResistance(table, {3e3, 4e3}, 0.7);
    CHECK(table.resistance == std::vector<double>{3e3, 4e3});
    CHECK(table.matchLevel == 0.7);
    REQUIRE(table.sources.size() == arcSlews.size());
    CHECK(table.sources[1].size() == arcLoads.size());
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

TEST_CASE("R_T is bounded by the cell's own lumped resistance, and a fit on a bound fails", "[fit]") {
    // The linear cell at 250 fF is a 300 ps ramp through a lag of 750 ps: its 50 to 80 % part, worked out from the
    // lag's closed form, gives the resistance that sets the bounds
    model::DriverTable arc = linearArc(3e3, arcSlews, arcLoads);
    double rise = arcSlews[1] / 0.6, tau = 3e3 * 250e-15;
    double lumped = (test::lagCrossing(0.8, rise, tau) - test::lagCrossing(0.5, rise, tau)) / (250e-15 * std::log(2.5));
    auto [lowest, highest] = characterise::resistanceBounds(arc, 1);
    std::cout << "fit: bounds " << lowest << " to " << highest << " ohm about a lumped " << lumped << " ohm\n";
    CHECK_THAT(lowest, WithinRel(lumped / 10, 1e-6));
    CHECK_THAT(highest, WithinRel(lumped * 10, 1e-6));
    CHECK(lumped > 2.5e3);
    CHECK(lumped < 3.5e3);

    INFO("just inside either bound is a fit, on it a failed fit named as such");
    CHECK_NOTHROW(characterise::refuseBound(arc, 1, lowest * 1.002, lowest, highest));
    CHECK_NOTHROW(characterise::refuseBound(arc, 1, highest / 1.002, lowest, highest));
    CHECK_THROWS_WITH(characterise::refuseBound(arc, 1, lowest * 1.0005, lowest, highest),
                      ContainsSubstring("failed, ending on its bound") && ContainsSubstring("a tenth of"));
    CHECK_THROWS_WITH(characterise::refuseBound(arc, 1, highest, lowest, highest),
                      ContainsSubstring("failed, ending on its bound") && ContainsSubstring("ten times"));

    INFO("an arc without waveforms, or without the 80 % level, has no bounds");
    model::DriverTable empty = arc;
    empty.waveforms.clear();
    CHECK_THROWS_AS(characterise::resistanceBounds(empty, 1), Error);
    model::DriverTable cut = arc;
    for (auto& row : cut.waveforms)
        for (auto& waveform : row) {
            waveform.levels.resize(10);
            waveform.times.resize(10);
        }
    CHECK_THROWS_WITH(characterise::resistanceBounds(cut, 1), ContainsSubstring("no level"));
}
