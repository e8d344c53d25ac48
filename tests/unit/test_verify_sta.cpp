// OpenSTA bench tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <unistd.h>

#include "util/error.hpp"
#include "util/files.hpp"
#include "verify/sta.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using namespace dewl::verify;

namespace {

std::string scratch(const std::string& name) {
    std::string folder =
        (std::filesystem::temp_directory_path() / ("dewl_test_sta_" + std::to_string(getpid()))).string();
    dewl::makeFolders(folder);
    return folder + "/" + name;
}

// report_checks of one net, rising input, as OpenSTA 3.1.0 prints it with input pins
const std::string kChecks = R"(Startpoint: in (input port clocked by vclk)
Endpoint: out_1 (output port clocked by vclk)
Path Group: vclk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock vclk (rise edge)
   0.0000    0.0000   clock network delay (ideal)
   0.0000    0.0000 ^ input external delay
   0.0000    0.0000 ^ in (in)
   0.0000    0.0000 ^ u_driver/A (sky130_fd_sc_hd__lpflow_isobufsrc_4)
   0.3221    0.3221 ^ u_driver/X (sky130_fd_sc_hd__lpflow_isobufsrc_4)
   0.0158    0.3379 ^ u_load_1/A (sky130_fd_sc_hd__lpflow_inputiso1p_1)
   0.1253    0.4632 ^ u_load_1/X (sky130_fd_sc_hd__lpflow_inputiso1p_1)
   0.0000    0.4632 ^ out_1 (out)
             0.4632   data arrival time

 100.0000  100.0000   clock vclk (rise edge)
   0.0000  100.0000   clock network delay (ideal)
           100.0000   data required time
-------------------------------------------------------------
           100.0000   data required time
            -0.4632   data arrival time
-------------------------------------------------------------
            99.5368   slack (MET)
)";

// The same for a falling input, with the slew and capacitance columns
const std::string kChecksFall = R"(Startpoint: in (input port clocked by vclk)
Endpoint: out_1 (output port clocked by vclk)
Path Group: vclk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0000    0.0000    0.0000   clock vclk (fall edge)
                       0.0000    0.0000   clock network delay (ideal)
                       0.0000    0.0000 v input external delay
   0.0025    0.1000    0.0000    0.0000 v in (in)
             0.1000    0.0000    0.0000 v u_driver/A (sky130_fd_sc_hd__lpflow_isobufsrc_4)
   0.0541    0.3147    0.2237    0.2237 v u_driver/X (sky130_fd_sc_hd__lpflow_isobufsrc_4)
             0.3158    0.0153    0.2390 v u_load_1/A (sky130_fd_sc_hd__lpflow_inputiso1p_1)
   0.0020    0.0435    0.1415    0.3805 v u_load_1/X (sky130_fd_sc_hd__lpflow_inputiso1p_1)
             0.0435    0.0000    0.3805 v out_1 (out)
                                 0.3805   data arrival time
)";

const std::string kNet = R"(Net wire_1
 Pin capacitance: 0.003209-0.003230
 Wire capacitance: 0.050846-0.050846
 Total capacitance: 0.054055-0.054076
 Number of drivers: 1

Driver pins
 u_driver/X output (sky130_fd_sc_hd__lpflow_isobufsrc_4)
)";

}  // namespace

TEST_CASE("report_checks: a path is found with every pin and its edge", "[sta]") {
    std::cout << "sta: report_checks of both edges\n";
    std::vector<StaPath> paths = parseReportChecks(kChecks + "\n" + kChecksFall, "canned");
    REQUIRE(paths.size() == 2);
    const StaPath& rise = findPath(paths, "out_1", true, "canned");
    CHECK_THAT(rise.arrival, WithinAbs(0.4632e-9, 1e-18));
    CHECK_THAT(rise.at("u_load_1/A", "canned").time, WithinAbs(0.3379e-9, 1e-18));
    CHECK_THAT(rise.at("u_driver/X", "canned").delay, WithinAbs(0.3221e-9, 1e-18));
    CHECK(rise.at("in", "canned").rising);
    const StaPath& fall = findPath(paths, "out_1", false, "canned");
    CHECK_FALSE(fall.inputRising);
    CHECK_THAT(fall.at("u_load_1/A", "canned").time, WithinAbs(0.2390e-9, 1e-18));
    CHECK_THAT(fall.arrival, WithinAbs(0.3805e-9, 1e-18));
}

TEST_CASE("report_checks: a missing path, a missing pin and a garbled report fail", "[sta]") {
    std::cout << "sta: report_checks refusals\n";
    std::vector<StaPath> paths = parseReportChecks(kChecks, "canned");
    INFO("a port or edge that was not reported");
    CHECK_THROWS_WITH(findPath(paths, "out_2", true, "canned"), ContainsSubstring("no path"));
    CHECK_THROWS_WITH(findPath(paths, "out_1", false, "canned"), ContainsSubstring("no path"));
    CHECK_THROWS_WITH(findPath(paths, "out_1", true, "canned").at("u_load_2/A", "canned"),
                      ContainsSubstring("does not pass"));
    INFO("the same path twice");
    CHECK_THROWS_WITH(findPath(parseReportChecks(kChecks + kChecks, "canned"), "out_1", true, "canned"),
                      ContainsSubstring("two paths"));
    INFO("no path at all");
    CHECK_THROWS_WITH(parseReportChecks("No paths found.\n", "canned"), ContainsSubstring("no path"));

    INFO("a garbled number");
    std::string garbled = kChecks;
    garbled.replace(garbled.find("0.1253    0.4632"), 16, "0.1253    0.46x2");
    CHECK_THROWS_WITH(parseReportChecks(garbled, "canned"), ContainsSubstring("not a number"));

    INFO("a report cut before its arrival line");
    std::string cut = kChecks.substr(0, kChecks.find("             0.4632   data arrival time"));
    CHECK_THROWS_WITH(parseReportChecks(cut, "canned"), ContainsSubstring("no arrival line"));

    INFO("an arrival that is not the last pin's time");
    std::string off = kChecks;
    off.replace(off.find("0.4632   data arrival"), 6, "0.4633");
    CHECK_THROWS_WITH(parseReportChecks(off, "canned"), ContainsSubstring("differs from its last pin"));
}

TEST_CASE("OpenSTA logs: warning and error lines are found", "[sta]") {
    std::cout << "sta: warning and error lines\n";
    CHECK(staComplaints(kChecks + kNet).empty());
    std::vector<std::string> complaints =
        staComplaints(kChecks + "Warning 366: spef.tcl line 1, port 'out_3' not found.\n" +
                      "Error 511: spef.tcl line 1, report_checks command failed.\n");
    REQUIRE(complaints.size() == 2);
    CHECK_THAT(complaints[0], ContainsSubstring("Warning 366"));
    CHECK_THAT(complaints[1], ContainsSubstring("Error 511"));
}

TEST_CASE("report_net: wire and pin capacitance in farads", "[sta]") {
    std::cout << "sta: report_net\n";
    std::map<std::string, StaNetCaps> nets = parseReportNet(kNet, "canned");
    REQUIRE(nets.count("wire_1"));
    CHECK_THAT(nets["wire_1"].wireMax, WithinRel(50.846e-15, 1e-12));
    CHECK_THAT(nets["wire_1"].pinMin, WithinRel(3.209e-15, 1e-12));
    CHECK_THAT(nets["wire_1"].pinMax, WithinRel(3.230e-15, 1e-12));
    CHECK_THAT(nets["wire_1"].resolution, WithinRel(1e-18, 1e-9));

    INFO("a garbled capacitance and a net without its wire capacitance");
    std::string garbled = kNet;
    garbled.replace(garbled.find("0.050846-0.050846"), 17, "0.05O846");
    CHECK_THROWS_WITH(parseReportNet(garbled, "canned"), ContainsSubstring("does not read"));
    std::string cut = kNet;
    cut.erase(cut.find(" Wire capacitance"), 36);
    CHECK_THROWS_WITH(parseReportNet(cut, "canned"), ContainsSubstring("no wire capacitance"));
}

TEST_CASE("parasitics query: R from the Elmore delay of a pi ladder", "[sta]") {
    std::cout << "sta: resistance from Elmore delays\n";

    // 535.714 ohm, 50.8458 fF of wire and 3.209 or 3.230 fF of pins
    double resistance = 535.714;
    double wire = 50.8458e-15;
    char line[160];
    std::snprintf(line, sizeof line, "dewl_rc wire_1 u_load_1/A 5.08458e-14 3.209e-15 3.230e-15 %.9g %.9g\n",
                  resistance * (0.5 * wire + 3.230e-15), resistance * (0.5 * wire + 3.209e-15));
    std::vector<StaLoadRc> loads = parseRcQuery(std::string("noise\n") + line, "canned");
    REQUIRE(loads.size() == 1);
    CHECK_THAT(elmoreResistance(loads[0], "canned"), WithinRel(resistance, 1e-5));

    INFO("the edges swapped give the same resistance");
    std::swap(loads[0].elmoreRise, loads[0].elmoreFall);
    CHECK_THAT(elmoreResistance(loads[0], "canned"), WithinRel(resistance, 1e-5));

    INFO("Elmore delays that fit no pi ladder");
    loads[0].elmoreFall *= 1.01;
    CHECK_THROWS_WITH(elmoreResistance(loads[0], "canned"), ContainsSubstring("not one pi ladder"));

    INFO("no query line, a short one and a garbled number");
    CHECK_THROWS_WITH(parseRcQuery("nothing\n", "canned"), ContainsSubstring("no dewl_rc"));
    CHECK_THROWS_WITH(parseRcQuery("dewl_rc wire_1 u_load_1/A 1e-14\n", "canned"), ContainsSubstring("8 fields"));
    CHECK_THROWS_WITH(parseRcQuery("dewl_rc wire_1 u_load_1/A 1e-14 1e-15 1e-15 1e-12 nan\n", "canned"),
                      ContainsSubstring("not a number"));
}

TEST_CASE("figures: worst in both orders and a case just past each bound", "[sta]") {
    std::cout << "sta: figure arithmetic\n";
    CHECK_THAT(errorPct(104.0, 100.0), WithinAbs(4.0, 1e-12));
    CHECK_THAT(signedPct(96.0, 100.0), WithinAbs(-4.0, 1e-12));
    CHECK_THROWS(errorPct(1.0, 0.0));

    std::vector<StaComparison> rows = {{"small", 101.0, 100.0}, {"large", 93.0, 100.0}};
    std::string where;
    CHECK_THAT(worstPct(rows, "figure", &where), WithinAbs(7.0, 1e-12));
    CHECK(where == "large");
    std::swap(rows[0], rows[1]);
    CHECK_THAT(worstPct(rows, "figure", &where), WithinAbs(7.0, 1e-12));
    CHECK(where == "large");
    CHECK_THROWS_WITH(worstPct({}, "figure"), ContainsSubstring("nothing was compared"));

    INFO("just inside and just past each bound");
    for (double bound : {kSpefDelayBound, kSdfDelayBound, kRcBound}) {
        std::vector<StaComparison> inside = {{"inside", 100.0 * (1 + 0.999 * bound / 100), 100.0}};
        std::vector<StaComparison> past = {{"past", 100.0 * (1 - 1.001 * bound / 100), 100.0}};
        CHECK(missesPast(inside, bound, "ps").empty());
        REQUIRE(missesPast(past, bound, "ps").size() == 1);
        CHECK_THAT(missesPast(past, bound, "ps").front(), ContainsSubstring("past"));
    }
}

TEST_CASE("nets: one a driver, pin and layer, with one load cell", "[sta]") {
    std::cout << "sta: choice of held-out nets\n";
    std::vector<HeldOutNet> nets = readNetCases(std::string(DEWL_SOURCE_DIR) + "/tests/cases/nets.csv");
    std::vector<HeldOutNet> chosen = staNets(nets);
    CHECK(chosen.size() >= 8);
    std::set<std::string> drivers, layers, keys;
    for (const HeldOutNet& net : chosen) {
        drivers.insert(net.driver + " " + net.pin);
        layers.insert(net.layer);
        CHECK(keys.insert(net.driver + " " + net.pin + " " + net.layer).second);
        for (const auto& load : net.loads) CHECK(load.cell == net.loads.front().cell);
    }
    CHECK(drivers.size() == 5);
    CHECK(layers.size() == 3);

    StaCase item = staCase(chosen.front());
    CHECK(item.outputs.size() == 1);
    CHECK(item.reference.loadOutput);
    CHECK(item.stageLoads.front() == "u_load_1/A");
}

TEST_CASE("views: a missing or garbled view file fails the bench", "[sta]") {
    std::cout << "sta: missing and garbled views\n";
    std::string folder = scratch("views");
    std::filesystem::remove_all(folder);
    dewl::makeFolders(folder);
    CHECK_THROWS_WITH(checkViews(folder, "dewl_net"), ContainsSubstring("missing"));

    // A small design whose SPEF lost a line in the middle of its ladder
    dewl::writeFileAtomic(folder + "/dewl_net.v",
                          "module dewl_net (in, out_1);\n  input in;\n  output out_1;\n  wire wire_1;\n"
                          "  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u_driver (.A(in), .Y(wire_1));\n"
                          "  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u_load_1 (.A(wire_1), .Y(out_1));\n"
                          "endmodule\n");
    dewl::writeFileAtomic(folder + "/dewl_net.sdf", "(DELAYFILE)\n");
    dewl::writeFileAtomic(folder + "/dewl_net.spef", "");
    CHECK_THROWS_WITH(checkViews(folder, "dewl_net"), ContainsSubstring("empty"));
    dewl::writeFileAtomic(folder + "/dewl_net.spef",
                          "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"dewl_net\"\n*DATE \"\"\n*VENDOR \"dewl\"\n"
                          "*PROGRAM \"dewl\"\n*VERSION \"1\"\n*DESIGN_FLOW \"PIN_CAP NONE\"\n*DIVIDER /\n*DELIMITER :\n"
                          "*BUS_DELIMITER [ ]\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n"
                          "*PORTS\nin I\nout_1 O\n\n*D_NET wire_1 10\n*CONN\n*I u_driver:Y O\n*I u_load_1:A I\n"
                          "*CAP\n1 u_driver:Y 5\n2 u_load_1:A five\n*RES\n1 u_driver:Y u_load_1:A 100\n*END\n");
    checkViews(folder, "dewl_net");

    std::string script = scratch("spef.tcl");
    dewl::writeFileAtomic(script, "read_liberty $env(DEWL_LIBERTY)\n"
                                  "read_verilog $env(DEWL_DIR)/$env(DEWL_TOP).v\n"
                                  "link_design $env(DEWL_TOP)\n"
                                  "read_spef $env(DEWL_DIR)/$env(DEWL_TOP).spef\n"
                                  "report_net -digits 6 wire_1\n");
    StaRun run{script, std::string(DEWL_SOURCE_DIR) + "/lib/dewl_lpflow_tt.lib", folder, "dewl_net", 100e-12,
               2e-15, scratch("spef.log")};
    INFO("OpenSTA on the garbled SPEF");
    CHECK_THROWS_WITH(runOpenSta(run), ContainsSubstring("OpenSTA"));

    INFO("the same design with a sound SPEF reads without a complaint");
    std::string sound = dewl::readFile(folder + "/dewl_net.spef");
    sound.replace(sound.find("five"), 4, "5");
    dewl::writeFileAtomic(folder + "/dewl_net.spef", sound);
    std::map<std::string, StaNetCaps> nets = parseReportNet(runOpenSta(run), run.log);
    CHECK_THAT(nets.at("wire_1").wireMax, WithinRel(10e-15, 1e-6));

    INFO("a missing script");
    run.script = scratch("none.tcl");
    CHECK_THROWS(runOpenSta(run));
}
