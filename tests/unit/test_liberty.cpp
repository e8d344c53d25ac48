// Liberty writer and reader tests
#include <iostream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "char/lumped.hpp"
#include "char/model.hpp"
#include "shared.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "views/liberty.hpp"

using Catch::Matchers::WithinRel;
namespace ch = dewl::characterise;

namespace {

std::string scratch(const std::string& name, const std::string& text) {
    return dewl::test::scratch("dewl_test_liberty", name, text);
}

ch::LibraryModel library() {
    return dewl::test::inverterLibrary(dewl::test::rampReceiver({5e-12, 100e-12, 1.5e-9},
                                        {0.5e-15, 100e-15},
                                        {{3.9e-15, 3.6e-15}, {4.1e-15, 3.8e-15}, {4.2e-15, 3.7e-15}},
                                        {{5.1e-15, 4.6e-15}, {5.3e-15, 4.5e-15}, {5.6e-15, 4.9e-15}}),
                                       dewl::test::rampReceiver({5e-12, 100e-12, 1.5e-9},
                                        {0.5e-15, 100e-15},
                                        {{4.0e-15, 3.5e-15}, {4.4e-15, 3.9e-15}, {4.3e-15, 3.4e-15}},
                                        {{5.0e-15, 4.4e-15}, {5.2e-15, 4.7e-15}, {5.7e-15, 4.8e-15}}));
}

}  // namespace

TEST_CASE("the Liberty writer and the pin reader agree", "[liberty]") {
    std::cout << "liberty: write and read back pin capacitances\n";
    std::string path = scratch("small.lib", dewl::views::libertyText(library(), "dewl char --cells test"));
    auto pins = dewl::views::readLibertyPins(path);
    const auto& a = pins.at("sky130_fd_sc_hd__lpflow_clkinvkapwr_2").at("A");
    CHECK(a.direction == "input");
    CHECK_THAT(a.riseCapacitance, WithinRel(4.5e-15, 1e-6));
    CHECK_THAT(a.fallCapacitance, WithinRel(4.7e-15, 1e-6));
    CHECK_THAT(a.capacitance, WithinRel(4.6e-15, 1e-6));
    const auto& y = pins.at("sky130_fd_sc_hd__lpflow_clkinvkapwr_2").at("Y");
    CHECK(y.direction == "output");
    CHECK_THAT(y.maxCapacitance, WithinRel(400e-15, 1e-6));
}

TEST_CASE("the library names KAPWR as backup power and writes the tables by edge", "[liberty]") {
    std::cout << "liberty: supplies, senses and edges\n";
    std::string text = dewl::views::libertyText(library(), "dewl char --cells test");
    CHECK(text.find("voltage_map (\"KAPWR\", 1.8);") != std::string::npos);
    CHECK(text.find("pg_type : backup_power;") != std::string::npos);
    CHECK(text.find("related_power_pin : \"KAPWR\";") != std::string::npos);
    CHECK(text.find("timing_sense : negative_unate;") != std::string::npos);
    CHECK(text.find("when : \"!A\";") != std::string::npos);
    CHECK(text.find("cell_leakage_power : 0.012;") != std::string::npos);

    // cell_rise comes from the falling input of an inverter, whose delays are doubled here
    size_t rise = text.find("cell_rise");
    size_t fall = text.find("cell_fall");
    REQUIRE(rise != std::string::npos);
    REQUIRE(fall != std::string::npos);
    CHECK(text.find("\"0.02, 0.04\"", rise) < fall);
    CHECK(text.find("\"0.01, 0.02\"", fall) != std::string::npos);
}

TEST_CASE("the pin reader fails on garbled or missing input", "[liberty]") {
    std::cout << "liberty: garbled input\n";
    std::string good = dewl::views::libertyText(library(), "dewl char --cells test");
    std::string unclosed = good.substr(0, good.rfind('}'));
    CHECK_THROWS_AS(dewl::views::readLibertyPins(scratch("unclosed.lib", unclosed)), dewl::Error);

    std::string word = good;
    word.replace(word.find("rise_capacitance : ") + 19, 4, "abcd");
    CHECK_THROWS_AS(dewl::views::readLibertyPins(scratch("word.lib", word)), dewl::Error);

    std::string semicolon = good;
    semicolon.replace(semicolon.find("direction : input;"), 18, "direction : input");
    CHECK_THROWS_AS(dewl::views::readLibertyPins(scratch("semicolon.lib", semicolon)), dewl::Error);

    std::string noUnit = good;
    noUnit.replace(noUnit.find("capacitive_load_unit"), 20, "capacitive_load_unis");
    CHECK_THROWS_AS(dewl::views::readLibertyPins(scratch("nounit.lib", noUnit)), dewl::Error);

    CHECK_THROWS_AS(dewl::views::readLibertyPins("no_such_dir/missing.lib"), dewl::Error);
}

TEST_CASE("the pin reader reads named cells alone and skips the others unread", "[liberty]") {
    std::cout << "liberty: named cells\n";
    std::string good = dewl::views::libertyText(library(), "dewl char --cells test");
    auto all = dewl::views::readLibertyPins(scratch("all.lib", good));
    REQUIRE(!all.empty());
    std::string name = all.begin()->first;

    // A cell before it, with braces in a string and a comment, and a garbled attribute that is never read
    std::string other = "  cell (\"nokit_skipped\") {\n    area : \"{ not a number\";\n    /* } */\n"
                        "    pin (A) { direction : input; capacitance : abc; }\n  }\n";
    std::string text = good;
    text.insert(text.find("  cell ("), other);
    auto named = dewl::views::readLibertyPins(scratch("named.lib", text), {name});
    REQUIRE(named.size() == 1);
    CHECK(named.at(name).size() == all.at(name).size());
    for (const auto& [pin, value] : all.at(name)) {
        CHECK(named.at(name).at(pin).direction == value.direction);
        CHECK(named.at(name).at(pin).riseCapacitance == value.riseCapacitance);
        CHECK(named.at(name).at(pin).receiverFall.slews == value.receiverFall.slews);
    }
    CHECK(dewl::views::readLibertyPins(scratch("named.lib", text), {"nokit_absent"}).empty());
    CHECK_THROWS_AS(dewl::views::readLibertyPins(scratch("named.lib", text)), dewl::Error);

    // A skipped cell left open is still an error
    std::string open = good;
    open.insert(open.find("  cell ("), "  cell (\"nokit_open\") {\n    area : 1;\n");
    CHECK_THROWS_AS(dewl::views::readLibertyPins(scratch("open.lib", open), {name}), dewl::Error);
}

TEST_CASE("lumped.json carries the keys the driver model reads", "[liberty]") {
    std::cout << "liberty: lumped.json keys\n";
    std::string text = ch::lumpedJson(library());
    for (const char* key : {"\"corner\"", "\"vdd\"", "\"cells\"", "\"related_pin\"", "\"input_edge\"",
                            "\"output_edge\"", "\"slews_ns\"", "\"loads_pf\"", "\"levels\"", "\"times_ns\"",
                            "\"delay_ns\"", "\"transition_ns\""})
        CHECK(text.find(key) != std::string::npos);
}
