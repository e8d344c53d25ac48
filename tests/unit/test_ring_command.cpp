// dewl ring on the sample library
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

const std::string clkinv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string isobufsrc = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
const std::string inputiso = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

struct Outcome {
    int status = 0;
    std::string output;
};

// Run dewl ring on build/lib/tt and keep what it printed, in a log named by the arguments
Outcome ring(const std::string& arguments) {
    std::filesystem::path log = std::filesystem::temp_directory_path() /
                                ("dewl_ring_" + std::to_string(std::hash<std::string>{}(arguments)) + ".log");
    std::string command = std::string(DEWL_BINARY) + " ring " + arguments + " > " + log.string() + " 2>&1";
    Outcome outcome;
    outcome.status = std::system(command.c_str());
    std::ifstream in(log);
    outcome.output.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    std::printf("ring command: dewl ring %s -> status %d\n%s", arguments.c_str(), outcome.status,
                outcome.output.c_str());
    return outcome;
}

double figure(const std::string& output, const std::string& name) {
    std::smatch match;
    std::regex line("(^|\n)" + std::regex_replace(name, std::regex(R"([()])"), R"(\$&)") + R"( = ([-0-9.eE+]+))");
    if (!std::regex_search(output, match, line)) return -1.0;
    return std::stod(match[2].str());
}

void refused(const std::string& arguments, const std::string& message) {
    Outcome outcome = ring(arguments);
    CHECK(outcome.status != 0);
    CHECK_THAT(outcome.output, ContainsSubstring(message));
}

}  // namespace

TEST_CASE("dewl ring times the user's ring and prints every stage", "[ring][command]") {
    Outcome outcome = ring("--cell " + clkinv + " --stages 11 --wire met1:800um");
    REQUIRE(outcome.status == 0);
    CHECK_THAT(outcome.output, ContainsSubstring("ring of 11 stages (11 inverting), corner tt"));
    CHECK_THAT(outcome.output, ContainsSubstring("\n11     " + clkinv + " A"));
    double period = figure(outcome.output, "period (ps)");
    double frequency = figure(outcome.output, "frequency (MHz)");
    REQUIRE(period > 0.0);
    CHECK_THAT(frequency, WithinRel(1e6 / period, 1e-4));
    CHECK(figure(outcome.output, "iterations") >= 2.0);
}

TEST_CASE("dewl ring takes mixed cells with repeat counts and a tap", "[ring][command]") {
    Outcome mixed = ring("--cells " + isobufsrc + "*2," + clkinv + " --wires met2:300um,met3:900um,met1:200um");
    REQUIRE(mixed.status == 0);
    CHECK_THAT(mixed.output, ContainsSubstring("ring of 3 stages (1 inverting)"));
    CHECK_THAT(mixed.output, ContainsSubstring("met3:900um"));

    // A tap lengthens the period
    std::string plain = "--cell " + clkinv + " --stages 5 --wire met2:500um";
    Outcome untapped = ring(plain);
    Outcome tapped = ring(plain + " --tap " + inputiso + " --tap-stage 2 --load-output 2fF");
    REQUIRE(untapped.status == 0);
    REQUIRE(tapped.status == 0);
    CHECK_THAT(tapped.output, ContainsSubstring("tap " + inputiso + " A on stage 2's far end, its output on 2.00 fF"));
    CHECK(figure(tapped.output, "period (ps)") > figure(untapped.output, "period (ps)"));

    // The tap's own output is open unless given, and a heavier output there slows its stage
    Outcome open = ring(plain + " --tap " + inputiso + " --tap-stage 2");
    Outcome named = ring(plain + " --tap " + inputiso + " --tap-stage 2 --load-output open");
    REQUIRE(open.status == 0);
    REQUIRE(named.status == 0);
    CHECK_THAT(open.output, ContainsSubstring("its output open (the receiver tables' smallest load)"));
    CHECK(figure(open.output, "period (ps)") == figure(named.output, "period (ps)"));
    CHECK(figure(open.output, "period (ps)") != figure(tapped.output, "period (ps)"));
}

TEST_CASE("dewl ring refuses a ring that cannot oscillate or be timed", "[ring][command]") {
    refused("--cells " + clkinv + "*2," + isobufsrc + " --wire met1:100um", "2 of the 3 stages invert");
    refused("--cell " + clkinv + " --stages 2 --wire met1:100um", "2 stages, and a ring needs at least three");
    refused("--cell " + clkinv + " --stages 3 --wire met1:100um --pins KAPWR",
            "has no inverting or non-inverting arc from KAPWR");
    refused("--cells " + clkinv + "*2,sky130_fd_sc_hd__lpflow_isobufsrc_8 --wire met1:100um",
            "add it with `build/dewl char --cells sky130_fd_sc_hd__lpflow_isobufsrc_8 --corner tt");
    refused("--cells " + clkinv + "*3 --wire met1:100um --tap sky130_fd_sc_hd__lpflow_isobufsrc_8",
            "tap: sky130_fd_sc_hd__lpflow_isobufsrc_8 is not characterised in");
    refused("--cells " + clkinv + "*2,sky130_fd_sc_hd__lpflow_inputisolatch_1 --wire met1:100um",
            "sky130_fd_sc_hd__lpflow_inputisolatch_1 is a kit cell, but it is not characterised");
    refused("--cells " + clkinv + "*3 --wire met1:100um --tap sky130_fd_sc_hd__lpflow_inputisolatch_1",
            "tap: sky130_fd_sc_hd__lpflow_inputisolatch_1 is a kit cell, but it is not characterised");
    refused("--cell nokit_inv_1 --stages 3 --wire met1:100um", "unknown cell 'nokit_inv_1'");
    refused("--cell " + clkinv + " --stages 3 --wire met1:6000um", "lies past");
    refused("--cell " + clkinv + " --stages 3 --wire met9:100um", "met9");
}

TEST_CASE("dewl ring refuses garbled options", "[ring][command]") {
    refused("--cell " + clkinv + " --cells " + clkinv + "*3 --wire met1:100um", "give --cell or --cells, not both");
    refused("--cell " + clkinv + " --wire met1:100um", "--cell needs --stages");
    refused("--cells " + clkinv + "*0 --wire met1:100um", "NAME*COUNT");
    refused("--cells " + clkinv + "*x --wire met1:100um", "NAME*COUNT");
    refused("--cells " + clkinv + "*1001 --wire met1:100um", "NAME*COUNT");
    refused("--cells " + clkinv + "*99999999999999999999999 --wire met1:100um", "NAME*COUNT");
    refused("--cells " + clkinv + "*3 --wires met1:100um,met1:200um", "3 stages need one entry or 3, got 2");
    refused("--cells " + clkinv + "*3 --wire met1:100um --wires met1:100um", "give --wire or --wires, not both");
    refused("--cells " + clkinv + "*3", "give --wire or --wires");
    refused("--cells " + clkinv + "*3 --wire met1", "must be written LAYER:LENGTH");
    refused("--cells " + clkinv + "*3 --wire met1:100", "100");
    refused("--cells " + clkinv + "*3 --wire met1:100um --tap " + clkinv + " --tap-stage 4", "4 is not a stage");
    refused("--cells " + clkinv + "*3 --wire met1:100um --load-output 2fF", "need --tap CELL");
    refused("--cells " + clkinv + "*3 --wire met1:100um --load-output open", "need --tap CELL");
    refused("--cells " + clkinv + "*3 --wire met1:100um --tap " + inputiso + " --load-output -1fF", "load-output");
    refused("--cells " + clkinv + "*3 --stages 3 --wire met1:100um", "--cells sets the stage count itself");
}
