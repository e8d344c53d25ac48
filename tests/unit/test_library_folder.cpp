// Cell model files and library folder tests
#include <cmath>
#include <filesystem>
#include <iostream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "char/cellfile.hpp"
#include "char/driver.hpp"
#include "char/library.hpp"
#include "kit/cells.hpp"
#include "kit/corner.hpp"
#include "kit/libheader.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "shared.hpp"

using Catch::Matchers::ContainsSubstring;
namespace ch = dewl::characterise;
namespace fs = std::filesystem;

namespace {

std::string folderFor(const std::string& name) {
    std::string folder = (fs::temp_directory_path() / "dewl_test_library" / name).string();
    fs::remove_all(folder);
    dewl::makeFolders(folder);
    return folder;
}

// Values that a short decimal would not hold exactly
double awkward(double base, int i, int j) { return base * (1.0 + std::sqrt(2.0) * (i + 1) / (j + 3.0)) / 3.0; }

ch::Grid grid(size_t rows, size_t columns, double base) {
    ch::Grid values(rows, std::vector<double>(columns));
    for (size_t i = 0; i < rows; ++i)
        for (size_t j = 0; j < columns; ++j) values[i][j] = awkward(base, static_cast<int>(i), static_cast<int>(j));
    return values;
}

ch::ReceiverTable receiver(double base) {
    return dewl::test::rampReceiver({5e-12, 1e-10 / 3.0, 1.5e-9}, {0.5e-15, 7e-15, 1e-13 / 7.0}, grid(3, 3, base),
                                    grid(3, 3, 1.3 * base));
}

// A cell of the catalogue with every table the Liberty writer needs, its values set by `seed`
ch::CellRecord record(const std::string& name, double seed) {
    const dewl::kit::Cell& cell = dewl::kit::cell(name);
    ch::CellRecord result;
    result.corner = "tt";
    result.vdd = dewl::kit::corner("tt").vdd;
    result.temperature = dewl::kit::corner("tt").temperature;
    ch::CellModel& model = result.model;
    model.name = name;
    model.area = 5.0048 * seed;
    model.maxCapacitance = 0.2787e-12 * seed;
    model.maxTransition = 1.5e-9;
    for (const auto& pin : cell.inputs) {
        model.pins[pin].rise = 2.1e-15 * seed;
        model.pins[pin].fall = 2.3e-15 * seed;
        model.pins[pin].receiverRise = receiver(1.9e-15 * seed);
        model.pins[pin].receiverFall = receiver(2.2e-15 * seed);
    }
    for (unsigned bits = 0; bits < (1u << cell.inputs.size()); ++bits) {
        ch::LeakageState state;
        for (size_t i = 0; i < cell.inputs.size(); ++i) state.inputs[cell.inputs[i]] = (bits >> i) & 1u;
        state.power = 1e-11 * seed * (bits + 1) / 3.0;
        model.leakage.push_back(state);
    }
    for (const auto& arc : cell.arcs)
        for (bool rising : {true, false}) {
            ch::EdgeTables edge;
            edge.relatedPin = arc.relatedPin;
            edge.pin = arc.pin;
            edge.inputRising = rising;
            edge.outputRising = arc.inverting ? !rising : rising;
            edge.slews = {5e-12, 1e-10 / 3.0, 1.5e-9};
            edge.loads = {0.5e-15, 1e-14 / 3.0, model.maxCapacitance};
            edge.delay = grid(3, 3, 3e-11 * seed);
            edge.transition = grid(3, 3, 4e-11 * seed);
            edge.energy = grid(3, 3, 1e-15 * seed);
            edge.inputCharge = grid(3, 3, -2e-15 * seed);
            edge.crossings.assign(3, std::vector<std::vector<double>>(3));
            for (size_t i = 0; i < 3; ++i)
                for (size_t j = 0; j < 3; ++j)
                    for (size_t level = 0; level < ch::waveformLevels().size(); ++level)
                        edge.crossings[i][j].push_back(
                            awkward(1e-11 * seed, static_cast<int>(level), static_cast<int>(i + j)));
            model.edges.push_back(edge);
        }
    ch::RemainingMiss miss;
    miss.cell = name;
    miss.arc = "A rise -> " + cell.output + " rise";
    miss.table = "delay";
    miss.interval = "slew 0.0050 to 0.0333 ns at load 0.00050 pF";
    miss.predicted = 0.7e-12 * seed;
    miss.tolerance = 0.5e-12;
    result.misses.push_back(miss);
    return result;
}

ch::LibraryModel libraryHeader() {
    const dewl::kit::Corner& corner = dewl::kit::corner("tt");
    ch::LibraryModel library;
    library.name = "dewl_lpflow_tt";
    library.corner = corner.name;
    library.vdd = corner.vdd;
    library.temperature = corner.temperature;
    library.header = dewl::kit::readLibertyHeader(dewl::kit::kitLibertyPath(corner));
    return library;
}

// One arc of the linear cell per cell, with R_T set by the cell's seed
dewl::views::DriverFile drivers(const std::vector<ch::CellRecord>& cells) {
    dewl::views::DriverFile file;
    file.corner = "tt";
    file.vdd = 1.8;
    for (const auto& cell : cells) {
        double resistance = 1234.5678 / 3.0 * cell.model.area;
        dewl::views::DriverEntry entry;
        entry.table = dewl::test::linearTable(resistance, {5e-12, 1e-10 / 3.0}, {0.5e-15, 1e-14 / 3.0});
        entry.table.cell = cell.model.name;
        entry.table.pin = dewl::kit::cell(cell.model.name).output;
        entry.fit.push_back({5e-12, {{"met2", 2000.0, 2e-15, 0.01 / 3.0, -0.02 / 7.0}}});
        file.entries.push_back(entry);
    }
    return file;
}

// Write a folder of cells in one run, as dewl char does
void writeRun(const std::string& folder, const std::vector<ch::CellRecord>& fresh, const std::string& command) {
    std::vector<std::string> named;
    for (const auto& cell : fresh) named.push_back(cell.model.name);
    std::vector<ch::CellRecord> kept = ch::readFolder(folder, "tt", named);
    std::vector<std::string> carried;
    for (const auto& each : kept) carried.push_back(each.model.name);
    ch::LibraryWrite write;
    write.folder = folder;
    write.command = command;
    write.library = libraryHeader();
    write.cells = ch::mergeCells(kept, fresh);
    write.carried = carried;
    write.drivers = drivers(fresh);
    ch::writeLibrary(write);
}

std::string withoutFirstLine(const std::string& text) { return text.substr(text.find('\n') + 1); }

const std::string isobufsrc = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
const std::string inputiso = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const std::string clkinv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";

void checkSame(const ch::CellRecord& a, const ch::CellRecord& b) {
    CHECK(a.corner == b.corner);
    CHECK(a.vdd == b.vdd);
    CHECK(a.temperature == b.temperature);
    const ch::CellModel& x = a.model;
    const ch::CellModel& y = b.model;
    CHECK(x.name == y.name);
    CHECK(x.area == y.area);
    CHECK(x.maxCapacitance == y.maxCapacitance);
    CHECK(x.maxTransition == y.maxTransition);
    REQUIRE(x.pins.size() == y.pins.size());
    for (const auto& [name, pin] : x.pins) {
        const auto& other = y.pins.at(name);
        CHECK(pin.rise == other.rise);
        CHECK(pin.fall == other.fall);
        for (auto [p, q] :
             {std::pair{&pin.receiverRise, &other.receiverRise}, {&pin.receiverFall, &other.receiverFall}}) {
            CHECK(p->slews == q->slews);
            CHECK(p->loads == q->loads);
            CHECK(p->first == q->first);
            CHECK(p->second == q->second);
        }
    }
    REQUIRE(x.leakage.size() == y.leakage.size());
    for (size_t i = 0; i < x.leakage.size(); ++i) {
        CHECK(x.leakage[i].inputs == y.leakage[i].inputs);
        CHECK(x.leakage[i].power == y.leakage[i].power);
    }
    REQUIRE(x.edges.size() == y.edges.size());
    for (size_t i = 0; i < x.edges.size(); ++i) {
        const auto& p = x.edges[i];
        const auto& q = y.edges[i];
        CHECK(p.relatedPin == q.relatedPin);
        CHECK(p.pin == q.pin);
        CHECK(p.inputRising == q.inputRising);
        CHECK(p.outputRising == q.outputRising);
        CHECK(p.slews == q.slews);
        CHECK(p.loads == q.loads);
        CHECK(p.delay == q.delay);
        CHECK(p.transition == q.transition);
        CHECK(p.energy == q.energy);
        CHECK(p.inputCharge == q.inputCharge);
        CHECK(p.crossings == q.crossings);
    }
    REQUIRE(a.misses.size() == b.misses.size());
    for (size_t i = 0; i < a.misses.size(); ++i) {
        CHECK(a.misses[i].cell == b.misses[i].cell);
        CHECK(a.misses[i].arc == b.misses[i].arc);
        CHECK(a.misses[i].table == b.misses[i].table);
        CHECK(a.misses[i].interval == b.misses[i].interval);
        CHECK(a.misses[i].predicted == b.misses[i].predicted);
        CHECK(a.misses[i].tolerance == b.misses[i].tolerance);
    }
}

}  // namespace

TEST_CASE("a cell model file reads back exactly", "[library]") {
    std::cout << "library: cell model round trip\n";
    std::string folder = folderFor("roundtrip");
    ch::CellRecord written = record(isobufsrc, 1.0 / 3.0);
    written.model.edges[0].delay[1][2] = -7.25e-12 / 3.0;
    written.model.leakage[0].power = 4.9406564584124654e-324;
    ch::writeCellFile(folder + "/cell.json", written);
    checkSame(ch::readCellFile(folder + "/cell.json"), written);
    CHECK(ch::cellJson(ch::readCellFile(folder + "/cell.json")) == ch::cellJson(written));
}

TEST_CASE("a missing, garbled or inconsistent cell model file is an error naming it", "[library]") {
    std::cout << "library: bad cell model files\n";
    std::string folder = folderFor("bad");
    std::string good = ch::cellJson(record(inputiso, 1.0));
    CHECK_THROWS_WITH(ch::readCellFile(folder + "/absent.json"), ContainsSubstring("absent.json"));

    auto bad = [&](const std::string& name, const std::string& text, const std::string& expected) {
        dewl::writeFileAtomic(folder + "/" + name, text);
        CHECK_THROWS_WITH(ch::readCellFile(folder + "/" + name),
                          ContainsSubstring(name) && ContainsSubstring(expected));
    };
    bad("cut.json", good.substr(0, good.size() / 2), "garbled");
    bad("empty.json", "", "garbled");
    bad("other.json", "{\"format\": \"lumped\"}", "not a dewl cell model");
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        size_t at = text.find(from);
        REQUIRE(at != std::string::npos);
        return text.replace(at, from.size(), to);
    };
    bad("version.json", replaced("\"version\": 3", "\"version\": 2"), "version 2");
    bad("startalone.json", replaced("\"related_pin\"", "\"start_share\": 0.1, \"related_pin\""),
        "start_share and persistence come together");
    bad("units.json", replaced("\"time\": \"s\"", "\"time\": \"ns\""), "units");
    bad("noedges.json", replaced("\"edges\"", "\"edgez\""), "garbled");
    bad("word.json", replaced("\"max_capacitance\": ", "\"max_capacitance\": \"x\", \"unused\": "), "max_capacitance");
    bad("negative.json", replaced("\"area\": ", "\"area\": -"), "positive");

    // A grid row short of the load axis, and a crossing short of the levels
    ch::CellRecord shortRow = record(inputiso, 1.0);
    shortRow.model.edges[1].transition[2].pop_back();
    bad("row.json", ch::cellJson(shortRow), "transition must hold 3 columns");
    ch::CellRecord shortPoint = record(inputiso, 1.0);
    shortPoint.model.edges[0].crossings[0][0].pop_back();
    bad("levels.json", ch::cellJson(shortPoint), "levels a point");
    ch::CellRecord descending = record(inputiso, 1.0);
    std::swap(descending.model.edges[0].slews[0], descending.model.edges[0].slews[1]);
    bad("axis.json", ch::cellJson(descending), "does not ascend");

    // A shaped receiver table whose split does not lie past the ramp's
    ch::CellRecord shaped = record(inputiso, 1.0);
    dewl::model::ReceiverTable& receiver = shaped.model.pins.begin()->second.receiverRise;
    receiver.shapeSplit = 0.4;
    receiver.shapedSlews = receiver.slews;
    receiver.shapedLoads = receiver.loads;
    receiver.shapedFirst = receiver.first;
    receiver.shapedSecond = receiver.second;
    bad("split.json", ch::cellJson(shaped), "past the ramp's");
}

TEST_CASE("a library written at once equals one written by adding a cell to the others", "[library]") {
    std::cout << "library: all cells at once against one cell added\n";
    std::vector<ch::CellRecord> all = {record(isobufsrc, 1.0), record(inputiso, 0.5), record(clkinv, 1.5)};
    std::string once = folderFor("once");
    writeRun(once, all, "dewl char --cells all");

    // Two cells first, then the third, named out of the catalogue's order
    std::string added = folderFor("added");
    writeRun(added, {all[2], all[0]}, "dewl char --cells two");
    writeRun(added, {all[1]}, "dewl char --cells one");

    std::string first = dewl::readFile(once + "/dewl_lpflow_tt.lib");
    std::string second = dewl::readFile(added + "/dewl_lpflow_tt.lib");
    CHECK(withoutFirstLine(first) == withoutFirstLine(second));
    CHECK(first.substr(0, first.find('\n')) ==
          "/* Generated by `dewl char --cells all`. Do not edit: characterise again instead. */");
    CHECK(second.substr(0, second.find('\n')) ==
          "/* Generated by `dewl char --cells one`, which carried over " + isobufsrc + " and " + clkinv +
              " unchanged from the library already in its output folder. Do not edit: characterise again instead. */");
    std::vector<std::string> files = {"misses.txt"};
    for (const std::string& cell : {isobufsrc, inputiso, clkinv}) {
        files.push_back("cells/" + cell + ".json");
        files.push_back("drivers/" + cell + ".bin");
    }
    for (const std::string& file : files)
        CHECK(dewl::readFile(once + "/" + file) == dewl::readFile(added + "/" + file));

    // The cells come back in the catalogue's order, exactly as written
    auto back = ch::readFolder(added, "tt");
    REQUIRE(back.size() == 3);
    for (size_t i = 0; i < 3; ++i) checkSame(back[i], all[i]);
}

TEST_CASE("a named cell replaces its old self and the others are kept byte for byte", "[library]") {
    std::cout << "library: replacing one cell\n";
    std::string folder = folderFor("replace");
    writeRun(folder, {record(isobufsrc, 1.0), record(clkinv, 1.5)}, "dewl char --cells both");
    std::string keptBefore = dewl::readFile(folder + "/cells/" + clkinv + ".json");
    std::string keptDriver = dewl::readFile(folder + "/drivers/" + clkinv + ".bin");
    std::string replacedDriver = dewl::readFile(folder + "/drivers/" + isobufsrc + ".bin");
    writeRun(folder, {record(isobufsrc, 2.0)}, "dewl char --cells again");
    CHECK(dewl::readFile(folder + "/cells/" + clkinv + ".json") == keptBefore);
    CHECK(dewl::readFile(folder + "/drivers/" + clkinv + ".bin") == keptDriver);
    CHECK(dewl::readFile(folder + "/drivers/" + isobufsrc + ".bin") != replacedDriver);
    auto back = ch::readFolder(folder, "tt");
    REQUIRE(back.size() == 2);
    CHECK(back[0].model.area == record(isobufsrc, 2.0).model.area);
    CHECK(back[1].model.area == record(clkinv, 1.5).model.area);
}

TEST_CASE("a folder whose files disagree or hold another corner is an error naming the cell", "[library]") {
    std::cout << "library: folders that disagree\n";
    CHECK(ch::readFolder(folderFor("empty"), "tt").empty());
    CHECK(ch::readFolder(folderFor("absent") + "/none", "tt").empty());

    auto prepared = [&](const std::string& name) {
        std::string folder = folderFor(name);
        writeRun(folder, {record(isobufsrc, 1.0), record(clkinv, 1.5)}, "dewl char --cells both");
        return folder;
    };

    // A cell in the Liberty with no model file
    std::string noModel = prepared("nomodel");
    fs::remove(noModel + "/cells/" + clkinv + ".json");
    CHECK_THROWS_WITH(ch::readFolder(noModel, "tt"),
                      ContainsSubstring(clkinv) && ContainsSubstring("dewl_lpflow_tt.lib") &&
                          ContainsSubstring("is missing"));

    // The same cell named again needs no model file, and nor does a garbled one
    CHECK(ch::readFolder(noModel, "tt", {clkinv}).size() == 1);
    dewl::writeFileAtomic(noModel + "/cells/" + clkinv + ".json", "{");
    CHECK(ch::readFolder(noModel, "tt", {clkinv}).size() == 1);
    CHECK_THROWS_WITH(ch::readFolder(noModel, "tt"), ContainsSubstring(clkinv + ".json"));

    // Replacing every cell of a folder written before model files were kept
    std::string old = prepared("old");
    fs::remove_all(old + "/cells");
    CHECK(ch::readFolder(old, "tt", {isobufsrc, clkinv}).empty());
    CHECK_THROWS_WITH(ch::readFolder(old, "tt", {isobufsrc}), ContainsSubstring(clkinv));

    // A model file whose cell the Liberty does not hold
    std::string extra = prepared("extra");
    ch::writeCellFile(extra + "/cells/" + inputiso + ".json", record(inputiso, 1.0));
    CHECK_THROWS_WITH(ch::readFolder(extra, "tt"), ContainsSubstring(inputiso) && ContainsSubstring("is not in"));

    // A kept cell of another corner
    std::string corner = prepared("corner");
    ch::CellRecord other = record(clkinv, 1.5);
    other.corner = "ss";
    ch::writeCellFile(corner + "/cells/" + clkinv + ".json", other);
    CHECK_THROWS_WITH(ch::readFolder(corner, "tt"), ContainsSubstring(clkinv) && ContainsSubstring("corner ss"));

    // A model file under another cell's name, and a garbled one
    std::string renamed = prepared("renamed");
    fs::copy_file(renamed + "/cells/" + clkinv + ".json", renamed + "/cells/" + inputiso + ".json");
    CHECK_THROWS_WITH(ch::readFolder(renamed, "tt"), ContainsSubstring("holds cell " + clkinv));
    std::string garbled = prepared("garbled");
    dewl::writeFileAtomic(garbled + "/cells/" + isobufsrc + ".json", "{");
    CHECK_THROWS_WITH(ch::readFolder(garbled, "tt"), ContainsSubstring(isobufsrc + ".json"));

    // A missing driver model, a missing drivers folder, and a driver model without its cell
    std::string noDriver = prepared("nodriver");
    fs::remove(noDriver + "/drivers/" + clkinv + ".bin");
    CHECK_THROWS_WITH(ch::readFolder(noDriver, "tt"),
                      ContainsSubstring("drivers/" + clkinv + ".bin") && ContainsSubstring("is missing"));
    std::string noDrivers = prepared("nodrivers");
    fs::remove_all(noDrivers + "/drivers");
    CHECK_THROWS_WITH(ch::readFolder(noDrivers, "tt"), ContainsSubstring(".bin is missing"));
    CHECK(ch::readFolder(noDrivers, "tt", {isobufsrc, clkinv}).empty());
    std::string stray = prepared("stray");
    fs::copy_file(stray + "/drivers/" + clkinv + ".bin", stray + "/drivers/" + inputiso + ".bin");
    CHECK_THROWS_WITH(ch::readFolder(stray, "tt"),
                      ContainsSubstring("drivers/" + inputiso + ".bin") && ContainsSubstring("is missing"));

    // A driver model holding another cell, and a garbled one
    std::string swapped = prepared("swapped");
    fs::copy_file(swapped + "/drivers/" + isobufsrc + ".bin", swapped + "/drivers/" + clkinv + ".bin",
                  fs::copy_options::overwrite_existing);
    CHECK_THROWS_WITH(ch::readFolder(swapped, "tt"), ContainsSubstring("holds cell " + isobufsrc));
    std::string garbledDriver = prepared("garbleddriver");
    std::string bytes = dewl::readFile(garbledDriver + "/drivers/" + clkinv + ".bin");
    bytes[bytes.size() / 2] ^= 0x10;
    dewl::writeFileAtomic(garbledDriver + "/drivers/" + clkinv + ".bin", bytes);
    CHECK_THROWS_WITH(ch::readFolder(garbledDriver, "tt"), ContainsSubstring(clkinv + ".bin") && ContainsSubstring("garbled"));
}

TEST_CASE("a run that fits a carried cell, or fits no driver for a fresh one, writes nothing", "[library]") {
    std::cout << "library: driver models of carried and fresh cells\n";
    std::string folder = folderFor("drivers");
    writeRun(folder, {record(isobufsrc, 1.0), record(clkinv, 1.5)}, "dewl char --cells both");
    std::string before = dewl::readFile(folder + "/dewl_lpflow_tt.lib");

    ch::LibraryWrite write;
    write.folder = folder;
    write.command = "dewl char --cells inputiso";
    write.library = libraryHeader();
    write.cells = ch::mergeCells(ch::readFolder(folder, "tt", {inputiso}), {record(inputiso, 1.0)});
    write.carried = {isobufsrc, clkinv};
    write.drivers = drivers({record(inputiso, 1.0), record(clkinv, 1.5)});
    CHECK_THROWS_WITH(ch::writeLibrary(write), ContainsSubstring(clkinv) && ContainsSubstring("carried over and fitted"));
    write.drivers = drivers({});
    CHECK_THROWS_WITH(ch::writeLibrary(write), ContainsSubstring(inputiso) && ContainsSubstring("no driver model"));
    CHECK(dewl::readFile(folder + "/dewl_lpflow_tt.lib") == before);
    CHECK_FALSE(fs::exists(folder + "/drivers/" + inputiso + ".bin"));
}

TEST_CASE("the miss report lists the worst first in either order", "[library]") {
    std::cout << "library: miss report order\n";
    ch::CellRecord small = record(inputiso, 1.0);
    ch::CellRecord large = record(clkinv, 1.0);
    large.misses[0].predicted = 1.5e-12;
    small.misses[0].predicted = 0.6e-12;
    for (const auto& cells : {std::vector<ch::CellRecord>{small, large}, std::vector<ch::CellRecord>{large, small}}) {
        std::string report = ch::missReport(cells);
        CHECK(report.find(clkinv) < report.find(inputiso));
        CHECK_THAT(report, ContainsSubstring("# 2 intervals in 2 cells"));
        CHECK_THAT(report, ContainsSubstring("predicted 1.500 ps against 0.500 ps, 3.00 times"));
        REQUIRE(ch::worstMiss(cells) != nullptr);
        CHECK(ch::worstMiss(cells)->cell == clkinv);
    }
    small.misses.clear();
    large.misses.clear();
    CHECK(ch::worstMiss({small, large}) == nullptr);
    CHECK_THAT(ch::missReport({small, large}), ContainsSubstring("# 0 intervals"));
}
