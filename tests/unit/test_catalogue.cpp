// Cell catalogue tests
#include <chrono>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "kit/cells.hpp"
#include "kit/function.hpp"
#include "shared.hpp"
#include "util/error.hpp"

using Catch::Matchers::ContainsSubstring;
namespace kit = dewl::kit;

namespace {

const std::string prefix = "sky130_fd_sc_hd__lpflow_";
const std::vector<kit::PowerPin> primaryPins = {{"VGND", "primary_ground", false}, {"VNB", "pwell", false},
                                                {"VPB", "nwell", true}, {"VPWR", "primary_power", true}};
const std::vector<kit::PowerPin> kapwrPins = {{"KAPWR", "backup_power", true}, {"VGND", "primary_ground", false},
                                              {"VNB", "pwell", false}, {"VPB", "nwell", true},
                                              {"VPWR", "primary_power", true}};

std::string scratch(const std::string& name, const std::string& text) {
    return dewl::test::scratch("dewl_test_catalogue", name, text);
}

void checkPowerPins(const kit::Cell& cell, const std::vector<kit::PowerPin>& expected) {
    INFO(cell.name);
    REQUIRE(cell.powerPins.size() == expected.size());
    for (size_t i = 0; i < expected.size(); ++i) {
        CHECK(cell.powerPins[i].name == expected[i].name);
        CHECK(cell.powerPins[i].type == expected[i].type);
        CHECK(cell.powerPins[i].high == expected[i].high);
    }
}

void checkArcs(const kit::Cell& cell, const std::vector<kit::Arc>& expected) {
    INFO(cell.name);
    REQUIRE(cell.arcs.size() == expected.size());
    for (size_t i = 0; i < expected.size(); ++i) {
        CHECK(cell.arcs[i].relatedPin == expected[i].relatedPin);
        CHECK(cell.arcs[i].pin == expected[i].pin);
        CHECK(cell.arcs[i].inverting == expected[i].inverting);
        CHECK(cell.arcs[i].sideState == expected[i].sideState);
    }
}

// The output at every input state, the first input the lowest bit
std::vector<int> truthTable(const kit::Cell& cell) {
    std::vector<int> outputs;
    for (unsigned bits = 0; bits < (1u << cell.inputs.size()); ++bits) {
        std::map<std::string, int> state;
        for (size_t k = 0; k < cell.inputs.size(); ++k) state[cell.inputs[k]] = bits >> k & 1u;
        outputs.push_back(kit::evaluate(cell, state));
    }
    return outputs;
}

bool evaluate(const std::string& text, const std::map<std::string, int>& levels) {
    return kit::Function(text).evaluate(levels);
}

// A Liberty pin group with its supplies, and a table group that the catalogue must pass over
std::string pin(const std::string& name, const std::string& direction, const std::string& function = "",
                const std::string& power = "VPWR", const std::string& ground = "VGND") {
    std::string text = "    pin (\"" + name + "\") {\n        direction : \"" + direction + "\";\n";
    if (!function.empty()) text += "        function : \"" + function + "\";\n";
    text += "        related_power_pin : \"" + power + "\";\n        related_ground_pin : \"" + ground + "\";\n";
    if (direction == "output")
        text += "        timing () {\n            related_pin : \"A\";\n            cell_rise (\"del_1\") {\n"
                "                index_1(\"0.01, 0.02\");\n                values(\"0.1, 0.2\", \\\n"
                "                    \"0.3, 0.4\");\n            }\n        }\n";
    return text + "    }\n";
}

std::string pgPins() {
    return "    pg_pin (\"VGND\") {\n        pg_type : \"primary_ground\";\n    }\n"
           "    pg_pin (\"VNB\") {\n        pg_type : \"pwell\";\n    }\n"
           "    pg_pin (\"VPB\") {\n        pg_type : \"nwell\";\n    }\n"
           "    pg_pin (\"VPWR\") {\n        pg_type : \"primary_power\";\n    }\n";
}

std::string cellGroup(const std::string& name, const std::string& body) {
    return "  /* test cell */\n  cell (\"" + name + "\") {\n    area : 5.0;\n" + body + "  }\n";
}

std::string library(const std::string& cells) {
    return "library (\"nokit_tt\") {\n  /* units */\n  time_unit : \"1ns\";\n  define(sim_opt,timing,string);\n" +
           cells + "}\n";
}

// An isolation buffer of the test kit, with a function of its own
std::string isolation(const std::string& name, const std::string& function) {
    return cellGroup(name, pgPins() + pin("A", "input") + pin("SLEEP", "input") + pin("X", "output", function));
}

std::string messageOf(kit::Catalogue& catalogue, const std::string& name) {
    try {
        catalogue.cell(name);
    } catch (const dewl::Error& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST_CASE("the kit catalogue gives the three sample cells as the hand-written catalogue did", "[kit][catalogue]") {
    std::cout << "catalogue: isobufsrc_4, inputiso1p_1 and clkinvkapwr_2 from the kit's Liberty\n";
    auto started = std::chrono::steady_clock::now();
    const kit::Cell& isobufsrc = kit::cell(prefix + "isobufsrc_4");
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::cout << "catalogue: kit Liberty indexed and isobufsrc_4 read in " << seconds * 1e3 << " ms\n";
    CHECK(isobufsrc.inputs == std::vector<std::string>{"A", "SLEEP"});
    CHECK(isobufsrc.output == "X");
    CHECK(isobufsrc.function == "(A&!SLEEP)");
    CHECK(isobufsrc.relatedPower == "VPWR");
    checkPowerPins(isobufsrc, primaryPins);
    checkArcs(isobufsrc, {{"A", "X", false, {{"SLEEP", 0}}}, {"SLEEP", "X", true, {{"A", 1}}}});

    const kit::Cell& inputiso = kit::cell(prefix + "inputiso1p_1");
    CHECK(inputiso.inputs == std::vector<std::string>{"A", "SLEEP"});
    CHECK(inputiso.output == "X");
    CHECK(inputiso.function == "(A) | (SLEEP)");
    CHECK(inputiso.relatedPower == "VPWR");
    checkPowerPins(inputiso, primaryPins);
    checkArcs(inputiso, {{"A", "X", false, {{"SLEEP", 0}}}, {"SLEEP", "X", false, {{"A", 0}}}});

    const kit::Cell& clkinv = kit::cell(prefix + "clkinvkapwr_2");
    CHECK(clkinv.inputs == std::vector<std::string>{"A"});
    CHECK(clkinv.output == "Y");
    CHECK(clkinv.function == "(!A)");
    CHECK(clkinv.relatedPower == "KAPWR");
    checkPowerPins(clkinv, kapwrPins);
    checkArcs(clkinv, {{"A", "Y", true, {}}});

    // Evaluate the old catalogue's three functions at every state
    CHECK(truthTable(isobufsrc) == std::vector<int>{0, 1, 0, 0});
    CHECK(truthTable(inputiso) == std::vector<int>{0, 1, 1, 1});
    CHECK(truthTable(clkinv) == std::vector<int>{1, 0});
    CHECK(&kit::cell(prefix + "isobufsrc_4") == &isobufsrc);
}

TEST_CASE("the kit catalogue reads cells it never held by hand", "[kit][catalogue]") {
    std::cout << "catalogue: isobufsrc_1, clkbufkapwr_8, inputiso0n_1 and isobufsrckapwr_16\n";
    const kit::Cell& isobufsrc = kit::cell(prefix + "isobufsrc_1");
    CHECK(isobufsrc.inputs == std::vector<std::string>{"A", "SLEEP"});
    CHECK(isobufsrc.output == "X");
    CHECK(isobufsrc.relatedPower == "VPWR");
    CHECK(isobufsrc.pinPower == std::map<std::string, std::string>{{"A", "VPWR"}, {"SLEEP", "VPWR"}, {"X", "VPWR"}});
    checkPowerPins(isobufsrc, primaryPins);
    checkArcs(isobufsrc, {{"A", "X", false, {{"SLEEP", 0}}}, {"SLEEP", "X", true, {{"A", 1}}}});
    CHECK(truthTable(isobufsrc) == std::vector<int>{0, 1, 0, 0});

    const kit::Cell& clkbuf = kit::cell(prefix + "clkbufkapwr_8");
    CHECK(clkbuf.inputs == std::vector<std::string>{"A"});
    CHECK(clkbuf.output == "X");
    CHECK(clkbuf.function == "(A)");
    CHECK(clkbuf.relatedPower == "KAPWR");
    CHECK(clkbuf.pinPower == std::map<std::string, std::string>{{"A", "KAPWR"}, {"X", "KAPWR"}});
    checkPowerPins(clkbuf, kapwrPins);
    checkArcs(clkbuf, {{"A", "X", false, {}}});
    CHECK(truthTable(clkbuf) == std::vector<int>{0, 1});

    const kit::Cell& inputiso = kit::cell(prefix + "inputiso0n_1");
    CHECK(inputiso.inputs == std::vector<std::string>{"A", "SLEEP_B"});
    CHECK(inputiso.output == "X");
    CHECK(inputiso.function == "(SLEEP_B&A)");
    CHECK(inputiso.relatedPower == "VPWR");
    checkPowerPins(inputiso, primaryPins);
    checkArcs(inputiso, {{"A", "X", false, {{"SLEEP_B", 1}}}, {"SLEEP_B", "X", false, {{"A", 1}}}});
    CHECK(truthTable(inputiso) == std::vector<int>{0, 0, 0, 1});

    // Its A relates to VPWR, and SLEEP and X to KAPWR
    const kit::Cell& kapwr = kit::cell(prefix + "isobufsrckapwr_16");
    CHECK(kapwr.relatedPower == "KAPWR");
    CHECK(kapwr.pinPower == std::map<std::string, std::string>{{"A", "VPWR"}, {"SLEEP", "KAPWR"}, {"X", "KAPWR"}});
    checkPowerPins(kapwr, kapwrPins);
    checkArcs(kapwr, {{"A", "X", false, {{"SLEEP", 0}}}, {"SLEEP", "X", true, {{"A", 1}}}});
}

TEST_CASE("every cell of the catalogued kit families reads, one arc per input", "[kit][catalogue]") {
    std::cout << "catalogue: the isobufsrc, inputiso, clkbufkapwr and clkinvkapwr families of the kit\n";
    std::vector<std::string> names = {"isobufsrckapwr_16", "inputiso0n_1", "inputiso0p_1", "inputiso1n_1",
                                      "inputiso1p_1"};
    for (const std::string family : {"isobufsrc", "clkbufkapwr", "clkinvkapwr"})
        for (int drive : {1, 2, 4, 8, 16}) names.push_back(family + "_" + std::to_string(drive));
    for (const std::string& name : names) {
        INFO(name);
        const kit::Cell& cell = kit::cell(prefix + name);
        CHECK(cell.arcs.size() == cell.inputs.size());
        CHECK(kit::refusal(cell.name).empty());
    }
    std::cout << "catalogue: " << names.size() << " cells read\n";
}

TEST_CASE("the kit catalogue refuses other lpflow cells with the reason and names an unknown cell",
          "[kit][catalogue]") {
    std::cout << "catalogue: refused and unknown cells\n";
    auto message = [](const std::string& name) {
        try {
            kit::cell(name);
        } catch (const dewl::Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    CHECK_THAT(message(prefix + "bleeder_1"),
               ContainsSubstring(prefix + "bleeder_1") && ContainsSubstring("no output"));
    CHECK_THAT(message(prefix + "decapkapwr_8"), ContainsSubstring("decap has no signal pins"));
    CHECK_THAT(message(prefix + "inputisolatch_1"), ContainsSubstring("latch") && ContainsSubstring("stored state"));
    CHECK_THAT(message(prefix + "lsbuf_lh_isowell_4"), ContainsSubstring("level shifter"));
    CHECK_THAT(message(prefix + "lsbuf_lh_hl_isowell_tap_2"), ContainsSubstring("level shifter"));
    CHECK_THAT(message("sky130_fd_sc_hd__inv_1"),
               ContainsSubstring("sky130_fd_sc_hd__inv_1") && ContainsSubstring("not an lpflow cell"));
    CHECK_THAT(message("nokit_inv_1"), ContainsSubstring("unknown cell 'nokit_inv_1'"));
    CHECK_THAT(message(prefix + "isobufsrc_3"), ContainsSubstring("unknown cell '" + prefix + "isobufsrc_3'"));
    CHECK_THAT(kit::refusal(prefix + "bleeder_1"), ContainsSubstring("bleeder"));
    CHECK(kit::refusal(prefix + "clkinvkapwr_16").empty());
}

TEST_CASE("the catalogue lists isolation cells before clock cells and drives in number order", "[kit][catalogue]") {
    std::cout << "catalogue: library cell order\n";
    std::vector<std::string> order = {"isobufsrc_2", "isobufsrc_4", "isobufsrc_16", "isobufsrckapwr_16",
                                      "inputiso0n_1", "inputiso1p_1", "clkbufkapwr_16", "clkinvkapwr_1",
                                      "clkinvkapwr_2"};
    for (size_t i = 0; i + 1 < order.size(); ++i) {
        INFO(order[i] + " before " + order[i + 1]);
        CHECK(kit::listedBefore(prefix + order[i], prefix + order[i + 1]));
        CHECK(!kit::listedBefore(prefix + order[i + 1], prefix + order[i]));
    }
    CHECK(!kit::listedBefore(prefix + "isobufsrc_4", prefix + "isobufsrc_4"));
    CHECK(kit::listedBefore(prefix + "clkinvkapwr_16", "sky130_fd_sc_hd__inv_1"));
}

TEST_CASE("Liberty functions of the kit catalogue evaluate with Liberty's operators and precedence",
          "[kit][catalogue]") {
    std::cout << "catalogue: Liberty boolean functions\n";
    std::map<std::string, int> a1b0c1 = {{"A", 1}, {"B", 0}, {"C", 1}};
    CHECK(evaluate("!B", a1b0c1));
    CHECK(evaluate("B'", a1b0c1));
    CHECK(evaluate("(A&B)'", a1b0c1));
    CHECK(!evaluate("A&B", a1b0c1));
    CHECK(!evaluate("A*B", a1b0c1));
    CHECK(!evaluate("A B", a1b0c1));
    CHECK(evaluate("A !B", a1b0c1));
    CHECK(evaluate("A|B", a1b0c1));
    CHECK(evaluate("A+B", a1b0c1));
    CHECK(evaluate("A^B", a1b0c1));
    CHECK(!evaluate("A^C", a1b0c1));
    CHECK(evaluate("A&1", a1b0c1));
    CHECK(!evaluate("0|B", a1b0c1));
    CHECK(evaluate("!!A", a1b0c1));

    // AND before OR, XOR before AND and OR, inversion first, each where the other reading differs
    std::map<std::string, int> a1b0c0 = {{"A", 1}, {"B", 0}, {"C", 0}};
    std::map<std::string, int> a1b1c1 = {{"A", 1}, {"B", 1}, {"C", 1}};
    std::map<std::string, int> a0b0c0 = {{"A", 0}, {"B", 0}, {"C", 0}};
    CHECK(evaluate("A|B&C", a1b0c0));
    CHECK(evaluate("B&C|A", a1b0c0));
    CHECK(!evaluate("(A|B)&C", a1b0c0));
    CHECK(!evaluate("A^B&C", a1b0c0));
    CHECK(!evaluate("C&B^A", a1b0c0));
    CHECK(evaluate("A^(B&C)", a1b0c0));
    CHECK(evaluate("A|B^C", a1b1c1));
    CHECK(evaluate("B^C|A", a1b1c1));
    CHECK(!evaluate("(A|B)^C", a1b1c1));
    CHECK(!evaluate("!A&B", a1b0c0));
    CHECK(evaluate("!(A&B)", a1b0c0));
    CHECK(evaluate("!A|B", a1b1c1));
    CHECK(!evaluate("A&B'", a0b0c0));
    CHECK(evaluate("(A&B)'", a0b0c0));
    CHECK(kit::Function("(!A0&!S) | (!A1&S)").pins() == std::vector<std::string>{"A0", "S", "A1"});

    // Garbled functions name the text and the column
    for (const std::string text : {"(A&!)", "A&", "(A", "A)", "", "A&&B", "2A", "A|", "!", "A $ B"}) {
        INFO(text);
        CHECK_THROWS_WITH(kit::Function(text), ContainsSubstring("function '" + text + "'") &&
                                                   ContainsSubstring("column"));
    }
    CHECK_THROWS_WITH(evaluate("A&B", {{"A", 1}}), ContainsSubstring("no level for input B"));
}

TEST_CASE("the catalogue picks the lowest-numbered sensitising side state in the kit's pin order",
          "[kit][catalogue]") {
    std::cout << "catalogue: side states of a three-input cell in both pin orders\n";
    std::string body = pgPins() + pin("A", "input") + pin("B", "input") + pin("C", "input") +
                       pin("X", "output", "(A&B) | (A&C)");
    std::string swapped = pgPins() + pin("A", "input") + pin("C", "input") + pin("B", "input") +
                          pin("X", "output", "(A&B) | (A&C)");
    std::string path = scratch("order.lib", library(cellGroup(prefix + "isobufsrc_1", body) +
                                                    cellGroup(prefix + "isobufsrc_2", swapped)));
    kit::Catalogue catalogue(path);

    // A is sensitised by B, C or both high; B by A high and C low; C by A high and B low
    const kit::Cell& first = catalogue.cell(prefix + "isobufsrc_1");
    CHECK(first.inputs == std::vector<std::string>{"A", "B", "C"});
    checkArcs(first, {{"A", "X", false, {{"B", 1}, {"C", 0}}},
                      {"B", "X", false, {{"A", 1}, {"C", 0}}},
                      {"C", "X", false, {{"A", 1}, {"B", 0}}}});
    const kit::Cell& second = catalogue.cell(prefix + "isobufsrc_2");
    CHECK(second.inputs == std::vector<std::string>{"A", "C", "B"});
    checkArcs(second, {{"A", "X", false, {{"B", 0}, {"C", 1}}},
                       {"C", "X", false, {{"A", 1}, {"B", 0}}},
                       {"B", "X", false, {{"A", 1}, {"C", 0}}}});
    CHECK(truthTable(first) == std::vector<int>{0, 0, 0, 1, 0, 1, 0, 1});
}

TEST_CASE("a garbled kit view stops the catalogue with the file and the cell", "[kit][catalogue]") {
    std::cout << "catalogue: garbled kit Libertys\n";
    const std::string name = prefix + "isobufsrc_1";
    std::string good = library(isolation(name, "(A&!SLEEP)") + isolation(prefix + "isobufsrc_2", "(A&!SLEEP)"));
    kit::Catalogue fine(scratch("good.lib", good));
    CHECK(fine.cell(name).function == "(A&!SLEEP)");
    CHECK(fine.cell(prefix + "isobufsrc_2").arcs.size() == 2);
    CHECK_THAT(messageOf(fine, prefix + "isobufsrc_8"), ContainsSubstring("unknown cell '" + prefix + "isobufsrc_8'"));

    // Each garbled file names itself and the cell asked for
    auto check = [&](const std::string& file, const std::string& text, const std::string& what) {
        INFO(file);
        std::string path = scratch(file, text);
        kit::Catalogue catalogue(path);
        std::string message = messageOf(catalogue, name);
        CHECK_THAT(message, ContainsSubstring(path) && ContainsSubstring(name) && ContainsSubstring(what));
    };
    check("cut.lib", good.substr(0, good.find("pin (\"SLEEP")), "file ends in the group of cell " + name);
    check("cut_string.lib", good.substr(0, good.find("SLEEP")), "not closed in the group of cell " + name);
    check("cut_library.lib", good.substr(0, good.rfind('}')), "ends inside the library group");
    check("no_function.lib",
          library(cellGroup(name, pgPins() + pin("A", "input") + pin("SLEEP", "input") + pin("X", "output"))),
          "output pin X has no function");
    check("bad_function.lib", library(isolation(name, "(A&!)")), "function '(A&!)'");
    check("unknown_pg.lib",
          library(cellGroup(name, pgPins() + pin("A", "input", "", "KAPWR") + pin("SLEEP", "input") +
                                      pin("X", "output", "(A&!SLEEP)"))),
          "pin A relates to power pin KAPWR, which is not a pg_pin");
    check("unknown_ground.lib",
          library(cellGroup(name, pgPins() + pin("A", "input") + pin("SLEEP", "input", "", "VPWR", "VSS") +
                                      pin("X", "output", "(A&!SLEEP)"))),
          "ground pin VSS");
    check("power_as_ground.lib",
          library(cellGroup(name, pgPins() + pin("A", "input", "", "VGND") + pin("SLEEP", "input") +
                                      pin("X", "output", "(A&!SLEEP)"))),
          "power pin VGND of pg_type primary_ground");
    check("pg_type.lib",
          library(cellGroup(name, "    pg_pin (\"VPWR\") {\n        pg_type : \"secondary\";\n    }\n" +
                                      pin("A", "input") + pin("X", "output", "(A)"))),
          "pg_type secondary");
    check("binate.lib", library(isolation(name, "(A^SLEEP)")), "not unate in A");
    check("unused.lib", library(isolation(name, "(A)")), "input SLEEP never changes");
    check("stranger.lib", library(isolation(name, "(A&!SLEEP&B)")), "names B, which is not an input pin");
    check("two_outputs.lib",
          library(cellGroup(name, pgPins() + pin("A", "input") + pin("X", "output", "(A)") +
                                      pin("Y", "output", "(!A)"))),
          "2 output pins");
    check("inout.lib", library(cellGroup(name, pgPins() + pin("A", "inout") + pin("X", "output", "(A)"))),
          "direction inout");
    check("twice.lib", library(isolation(name, "(A&!SLEEP)") + isolation(name, "(A&!SLEEP)")), "stands twice");
    check("no_library.lib", isolation(name, "(A&!SLEEP)"), "expected one library group");
    check("stray_brace.lib", good + "}\n", "closes no group");
    check("garbled_group.lib", library(cellGroup(name, pgPins() + "    pin (\"A\") { direction input; }\n")),
          "expected ':' or '('");
    check("empty.lib", "", "no library group");
    kit::Catalogue missing("/nonexistent/dewl_test_catalogue/none.lib");
    CHECK_THAT(messageOf(missing, name), ContainsSubstring("/nonexistent/dewl_test_catalogue/none.lib") &&
                                             ContainsSubstring(name) && ContainsSubstring("cannot be read"));

    // A failed index fails every later call too
    kit::Catalogue cut(scratch("cut_again.lib", good.substr(0, good.size() / 2)));
    CHECK_THROWS_AS(cut.cell(name), dewl::Error);
    CHECK_THROWS_WITH(cut.cell(prefix + "isobufsrc_2"), ContainsSubstring(prefix + "isobufsrc_2"));
}

TEST_CASE("the catalogue enumerates up to eight inputs and refuses nine", "[kit][catalogue]") {
    std::cout << "catalogue: the input count limit\n";
    auto wide = [](int count) {
        std::string body = pgPins();
        std::string function;
        for (int i = 0; i < count; ++i) {
            std::string name = "A" + std::to_string(i);
            body += pin(name, "input");
            function += (i ? "&" : "") + name;
        }
        return cellGroup(prefix + "isobufsrc_" + std::to_string(count), body + pin("X", "output", function));
    };
    kit::Catalogue catalogue(scratch("wide.lib", library(wide(8) + wide(9))));
    const kit::Cell& eight = catalogue.cell(prefix + "isobufsrc_8");
    REQUIRE(eight.arcs.size() == 8);
    CHECK(eight.arcs[7].sideState.size() == 7);
    CHECK(eight.arcs[7].sideState.at("A0") == 1);
    CHECK_THAT(messageOf(catalogue, prefix + "isobufsrc_9"), ContainsSubstring("9 inputs, more than the 8"));
}
