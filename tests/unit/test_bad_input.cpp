// Bad input tests
#include <catch2/catch_test_macros.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

#include "kit/corner.hpp"
#include "spice/ngspice.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "views/liberty.hpp"

namespace {

struct Outcome {
    int status = 0;
    std::string output;
};

// Run the dewl binary and keep what it printed
Outcome runDewl(const std::string& arguments, const std::string& environment = "") {
    // Name the log by its arguments, because ctest runs these cases at once
    std::filesystem::path log = std::filesystem::temp_directory_path() /
                                ("dewl_bad_input_" + std::to_string(std::hash<std::string>{}(arguments)) + ".log");
    std::string command = environment + " " + std::string(DEWL_BINARY) + " " + arguments + " > " + log.string() + " 2>&1";
    Outcome outcome;
    outcome.status = std::system(command.c_str());
    std::ifstream in(log);
    outcome.output.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    std::printf("bad input: %s -> status %d: %s", arguments.c_str(), outcome.status, outcome.output.c_str());
    return outcome;
}

std::string scratch(const std::string& name) {
    std::filesystem::path folder = std::filesystem::temp_directory_path() / ("dewl_bad_input_" + name);
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

const std::string netArguments =
    "net --driver sky130_fd_sc_hd__lpflow_isobufsrc_4 --load sky130_fd_sc_hd__lpflow_inputiso1p_1 --layer met2 ";

}  // namespace

TEST_CASE("an unknown corner is an error naming it", "[input]") {
    CHECK_THROWS_AS(dewl::kit::corner("nokit"), dewl::Error);
    auto outcome = runDewl(netArguments + "--length 1500um --corner nokit --lib " + scratch("corner"));
    CHECK(outcome.status != 0);
    CHECK(outcome.output.find("nokit") != std::string::npos);
}

TEST_CASE("a length with no unit or not positive is refused", "[input]") {
    for (std::string length : {"1500", "0um", "-20um"}) {
        auto outcome = runDewl(netArguments + "--length " + length + " --lib " + scratch("length"));
        CHECK(outcome.status != 0);
        CHECK(outcome.output.find("length") != std::string::npos);
    }
}

TEST_CASE("a garbled Liberty or driver model file is refused", "[input]") {
    std::string folder = scratch("liberty");
    std::string liberty = folder + "/dewl_lpflow_tt.lib";
    dewl::writeFileAtomic(liberty, "library (nokit) {\n  cell (\"x\") { pin (A) {\n");
    CHECK_THROWS_AS(dewl::views::readLibertyPins(liberty), dewl::Error);
    auto outcome = runDewl(netArguments + "--length 1500um --lib " + folder);
    CHECK(outcome.status != 0);
    CHECK(outcome.output.find(liberty) != std::string::npos);

    // The sample's Liberty beside a driver model cut short
    std::string cut = scratch("driver_model");
    std::filesystem::copy_file("build/lib/tt/dewl_lpflow_tt.lib", cut + "/dewl_lpflow_tt.lib");
    std::string model = "/drivers/sky130_fd_sc_hd__lpflow_isobufsrc_4.bin";
    std::string bytes = dewl::readFile("build/lib/tt" + model);
    dewl::writeFileAtomic(cut + model, bytes.substr(0, bytes.size() - 100));
    outcome = runDewl(netArguments + "--length 1500um --lib " + cut);
    CHECK(outcome.status != 0);
    CHECK(outcome.output.find(cut + model) != std::string::npos);
}

TEST_CASE("a missing ngspice stops characterisation and leaves no library", "[input]") {
    std::string folder = scratch("ngspice");
    dewl::writeFileAtomic(folder + "/sky130_fd_sc_hd__lpflow_clkinvkapwr_2.spice",
                          ".subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_2 A KAPWR VGND VNB VPB VPWR Y\n.ends\n");
    auto outcome = runDewl("char --cells sky130_fd_sc_hd__lpflow_clkinvkapwr_2 --corner tt --netlist-dir " + folder +
                               " --out " + folder + "/lib -j 1",
                           "PATH=/nonexistent");
    CHECK(outcome.status != 0);
    CHECK(outcome.output.find("ngspice") != std::string::npos);
    CHECK_FALSE(std::filesystem::exists(folder + "/lib/dewl_lpflow_tt.lib"));
}

TEST_CASE("a failed ngspice run is an error naming the deck", "[input][ngspice]") {
    std::string folder = scratch("failed_run");
    std::string deck = "* deck with a missing model\nq1 c b e nokit_npn\nv1 b 0 1\n.op\n.end\n";
    try {
        dewl::spice::run(folder, "broken", deck);
        FAIL("a failed run was accepted");
    } catch (const dewl::Error& error) {
        std::string message = error.what();
        std::printf("bad input: %s\n", message.c_str());
        CHECK(message.find("broken.sp") != std::string::npos);
    }
}

TEST_CASE("dewl table stands the paper's entries beside its own and fails on a missing or garbled fixture", "[input][ladder]") {
    auto ten = runDewl("table --tol 10% --paper tests/fixtures/paper_table1.txt");
    CHECK(ten.status == 0);
    CHECK(ten.output.find("Agreement: ") != std::string::npos);
    CHECK(ten.output.find("pi3  REMP -2.2639 %") != std::string::npos);
    CHECK(ten.output.find("column 6, under the label R_T") != std::string::npos);
    CHECK(ten.output.find("refit ") != std::string::npos);

    // A tolerance the paper has no table for prints dewl's grid alone
    auto five = runDewl("table --tol 5% --paper tests/fixtures/paper_table1.txt");
    CHECK(five.status == 0);
    CHECK(five.output.find("no paper entry stands beside") != std::string::npos);
    CHECK(five.output.find("Agreement") == std::string::npos);

    auto missing = runDewl("table --tol 10% --paper " + scratch("table") + "/absent.txt");
    CHECK(missing.status != 0);
    CHECK(missing.output.find("absent.txt") != std::string::npos);

    std::string garbled = scratch("table_garbled") + "/table.txt";
    std::string text = dewl::readFile("tests/fixtures/paper_table1.txt");
    text.replace(text.find("\t.01\t"), 5, "\t.0l\t");
    dewl::writeFileAtomic(garbled, text);
    auto bad = runDewl("table --tol 10% --paper " + garbled);
    CHECK(bad.status != 0);
    CHECK(bad.output.find("table.txt") != std::string::npos);
}

TEST_CASE("dewl ladder refuses bad ratios, tolerances and lines", "[input][ladder]") {
    std::string spice = " --spice " + scratch("ladder_refused") + "/x.sp";
    for (const std::string& arguments :
         {std::string("ladder --rt -1 --ct 0"), std::string("ladder --rt 0 --ct x"),
          std::string("ladder --rt 0 --ct 0 --tol 0%"), std::string("ladder --rt 0 --ct 0 --tol 1e-7"),
          "ladder --rt 0 --ct 0" + spice, "ladder --rt 0 --ct 0" + spice + " --r 1k",
          "ladder --rt 0 --ct 0" + spice + " --layer met9 --length 10um",
          "ladder --rt 0 --ct 0" + spice + " --r 1k --c 1fF --layer met1 --length 10um"}) {
        auto outcome = runDewl(arguments);
        CHECK(outcome.status != 0);
        CHECK(outcome.output.find("dewl") != std::string::npos);
    }
    std::string folder = scratch("ladder");
    auto good = runDewl("ladder --rt 0 --ct 0 --tol 3% --spice " + folder + "/pi3.sp --layer met1 --length 100um");
    CHECK(good.status == 0);
    CHECK(good.output.find("ladder = pi3") != std::string::npos);
    CHECK(dewl::readFile(folder + "/pi3.sp").find(".subckt dewl_pi3 near far") != std::string::npos);
}
