// Verification bench tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <unistd.h>

#include "kit/corner.hpp"
#include "kit/techlef.hpp"
#include "bench_scratch.hpp"
#include "util/error.hpp"
#include "verify/histogram.hpp"
#include "verify/nets.hpp"
#include "verify/paths.hpp"
#include "verify/reference.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using namespace dewl::verify;

namespace {

const std::string kIsobuf = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
const std::string kInputiso = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const std::string kClkinv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";

std::string scratch(const std::string& name) { return dewl::test::processScratch("dewl_test_verify", name); }

std::string writeScratch(const std::string& name, const std::string& text) {
    return dewl::test::writeProcessScratch("dewl_test_verify", name, text);
}

void setBenchEnvironment() { dewl::test::setBenchEnvironment("dewl_test_verify"); }

const std::string kNetHeader = "name,driver,pin,layer,length_um,loads,input_slew_ps,knot,load_output_ff\n";

}  // namespace

TEST_CASE("error ratio is the error over max(5 %, 2 ps)", "[verify]") {
    INFO("checking the ratio just inside and just past 1.0");
    CHECK_THAT(errorRatio(104.9e-12, 100e-12), WithinRel(0.98, 1e-9));
    CHECK(errorRatio(104.9e-12, 100e-12) < 1.0);
    CHECK(errorRatio(105.1e-12, 100e-12) > 1.0);
    CHECK(errorRatio(94.9e-12, 100e-12) > 1.0);

    // Below 40 ps the 2 ps floor holds
    CHECK_THAT(errorRatio(21.9e-12, 20e-12), WithinRel(0.95, 1e-9));
    CHECK(errorRatio(22.1e-12, 20e-12) > 1.0);

    // A negative delay takes its magnitude
    CHECK_THAT(errorBound(-80e-12), WithinRel(4e-12, 1e-12));
    CHECK_THROWS_AS(errorRatio(std::nan(""), 1e-10), dewl::Error);
}

TEST_CASE("worst keeps the greatest value in either order", "[verify]") {
    Worst first;
    first.consider(0.4, "a");
    first.consider(1.2, "b");
    CHECK(first.value() == 1.2);
    CHECK(first.what() == "b");

    Worst second;
    second.consider(1.2, "b");
    second.consider(0.4, "a");
    CHECK(second.value() == 1.2);
    CHECK(second.what() == "b");

    Worst none;
    CHECK(none.empty());
    CHECK_THROWS_AS(none.value(), dewl::Error);
    CHECK_THROWS_AS(first.consider(std::nan(""), "c"), dewl::Error);
}

TEST_CASE("histogram sorts values into bins with under and overflow", "[verify]") {
    Histogram histogram(-1.0, 1.0, 4);
    for (double value : {-2.0, -1.0, -0.6, -0.4, 0.0, 0.49, 0.5, 0.99, 1.0, 3.0}) histogram.add(value);
    std::vector<size_t> expected = {1, 2, 1, 2, 2, 2};
    CHECK(histogram.counts() == expected);
    CHECK(histogram.total() == 10);
    std::string text = histogram.render("errors");
    CHECK_THAT(text, ContainsSubstring("errors (10 values)"));
    CHECK_THAT(text, ContainsSubstring("   -0.50 to   0.00 | #  "));
    CHECK(text.find('=') == std::string::npos);
    CHECK_THROWS_AS(histogram.add(std::nan("")), dewl::Error);
    CHECK_THROWS_AS(Histogram(1.0, 1.0, 4), dewl::Error);
}

TEST_CASE("net cases are read and garbled ones fail", "[verify]") {
    std::string good = writeScratch(
        "nets_good.csv", "# comment\n" + kNetHeader + "n1," + kIsobuf + ",A,met2,1500," + kInputiso + "/A*2+" + kClkinv +
                             "/A,100,apart,2\n");
    std::vector<HeldOutNet> nets = readNetCases(good);
    REQUIRE(nets.size() == 1);
    CHECK(nets[0].lengthUm == 1500);
    CHECK_THAT(nets[0].inputSlew, WithinRel(100e-12, 1e-12));
    REQUIRE(nets[0].loads.size() == 2);
    CHECK(nets[0].loads[0].count == 2);
    CHECK(nets[0].loads[1].cell == kClkinv);
    CHECK_THAT(nets[0].loadOutput, WithinRel(2e-15, 1e-12));
    std::vector<HeldOutNet> open = readNetCases(writeScratch(
        "nets_open.csv", kNetHeader + "n1," + kIsobuf + ",A,met1,290," + kClkinv + "/A*6,70,near,0\n"));
    CHECK(open[0].loadOutput == 0.0);
    CHECK(netSpec(open[0], false).loadOutput == 0.0);

    INFO("each garbled file must fail");
    CHECK_THROWS_AS(readNetCases(scratch("no_such_file.csv")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(writeScratch("nets_empty.csv", kNetHeader)), dewl::Error);
    CHECK_THROWS_AS(readNetCases(writeScratch("nets_header.csv", "name,driver\n")), dewl::Error);
    auto row = [&](const std::string& fields) {
        return writeScratch("nets_bad.csv", kNetHeader + fields + "\n");
    };
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met2,1500," + kInputiso + "/A")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met2,long," + kInputiso + "/A,100,apart,2")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met2,-5," + kInputiso + "/A,100,apart,2")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met7,1500," + kInputiso + "/A,100,apart,2")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",B,met2,1500," + kInputiso + "/A,100,apart,2")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1,nokit_inv_1,A,met2,1500," + kInputiso + "/A,100,apart,2")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met2,1500," + kInputiso + "/A*0,100,apart,2")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met2,1500," + kInputiso + "/A*2.5,100,apart,2")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met2,1500," + kInputiso + ",100,apart,2")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met2,1500," + kInputiso + "/SLEEP,100,apart,2")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met2,1500," + kInputiso + "/A,100,apart,-1")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met2,1500," + kInputiso + "/A,100,apart,open")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(row("n1," + kIsobuf + ",A,met2,1500," + kInputiso + "/A,100,apart")), dewl::Error);
    CHECK_THROWS_AS(readNetCases(writeScratch("nets_twice.csv", kNetHeader + "n1," + kIsobuf + ",A,met2,1500," +
                                                                    kInputiso + "/A,100,apart,2\nn1," + kIsobuf +
                                                                    ",A,met2,1400," + kInputiso + "/A,100,apart,2\n")),
                    dewl::Error);
}

TEST_CASE("path cases are read and garbled ones fail", "[verify]") {
    const std::string header = "path,stage,cell,pin,layer,length_um,input_slew_ps\n";
    std::string good = writeScratch("paths_good.csv", header + "p,1," + kClkinv + ",A,met1,800,100\np,2," + kIsobuf +
                                                          ",A,met2,1500,\np,3," + kInputiso + ",A,,,\n");
    std::vector<PathCase> paths = readPathCases(good);
    REQUIRE(paths.size() == 1);
    REQUIRE(paths[0].stages.size() == 2);
    CHECK(paths[0].last.cell == kInputiso);

    // Each stage loads with the next stage's input, and the last with the load row
    std::vector<dewl::timing::NetSpec> specs = pathSpecs(paths[0], false);
    REQUIRE(specs.size() == 2);
    CHECK(specs[0].loads[0].cell == kIsobuf);
    CHECK(specs[1].loads[0].cell == kInputiso);
    CHECK(specs[0].inputRising == false);
    CHECK_THAT(specs[0].inputSlew, WithinRel(100e-12, 1e-12));

    INFO("each garbled file must fail");
    CHECK_THROWS_AS(readPathCases(scratch("no_such_paths.csv")), dewl::Error);
    CHECK_THROWS_AS(readPathCases(writeScratch("paths_nolast.csv", header + "p,1," + kClkinv + ",A,met1,800,100\n")),
                    dewl::Error);
    CHECK_THROWS_AS(readPathCases(writeScratch("paths_gap.csv", header + "p,1," + kClkinv + ",A,met1,800,100\np,3," +
                                                                    kInputiso + ",A,,,\n")),
                    dewl::Error);
    CHECK_THROWS_AS(readPathCases(writeScratch("paths_slew.csv", header + "p,1," + kClkinv + ",A,met1,800,\np,2," +
                                                                     kInputiso + ",A,,,\n")),
                    dewl::Error);
    CHECK_THROWS_AS(readPathCases(writeScratch("paths_alone.csv", header + "p,1," + kInputiso + ",A,,,100\n")),
                    dewl::Error);
}

TEST_CASE("path error is a share of the whole path", "[verify]") {
    CHECK_THAT(pathErrorPct(110e-12, 100e-12), WithinRel(10.0, 1e-9));
    CHECK_THAT(pathErrorPct(90e-12, 100e-12), WithinRel(10.0, 1e-9));
    CHECK(pathErrorPct(110.1e-12, 100e-12) > 10.0);
    CHECK_THROWS_AS(pathErrorPct(1e-10, 0.0), dewl::Error);
}

TEST_CASE("bench inputs must all be there", "[verify]") {
    setBenchEnvironment();
    BenchInputs inputs = benchInputs();
    CHECK(inputs.vdd == 1.8);
    CHECK(inputs.corner == "tt");

    INFO("a missing or unreadable netlist or header must fail");
    unsetenv("SIGNOFF_NETLIST");
    CHECK_THROWS_AS(benchInputs(), dewl::Error);
    setenv("SIGNOFF_NETLIST", scratch("no_such_netlist.spice").c_str(), 1);
    CHECK_THROWS_AS(benchInputs(), dewl::Error);
    setBenchEnvironment();
    setenv("SIGNOFF_HEADER", writeScratch("header_novdd.spice", ".temp 25\n").c_str(), 1);
    CHECK_THROWS_AS(benchInputs(), dewl::Error);
    setBenchEnvironment();
    unsetenv("SIGNOFF_CORNER");
    CHECK_THROWS_AS(benchInputs(), dewl::Error);
    setBenchEnvironment();
}

TEST_CASE("the bench fails without the signoff netlist", "[verify]") {
    setBenchEnvironment();
    std::string command = std::string("env -u SIGNOFF_NETLIST ") + DEWL_BINARY + " verify nets > " +
                          scratch("bench.out") + " 2>&1";
    INFO("running dewl verify nets with no $SIGNOFF_NETLIST");
    CHECK(std::system(command.c_str()) != 0);
    command = std::string("env -u SIGNOFF_NETLIST ") + DEWL_BINARY + " verify paths > " + scratch("bench.out") +
              " 2>&1";
    CHECK(std::system(command.c_str()) != 0);
}

TEST_CASE("reference deck places cells, ramp and wire as worked out", "[verify]") {
    setBenchEnvironment();
    BenchInputs inputs = benchInputs();
    ReferenceCase reference;
    reference.name = "deck_check";
    reference.stages = {{kClkinv, "A", "met1", 1000}};
    reference.loads = {{kInputiso, "A", 2}};
    reference.inputSlew = 120e-12;
    std::string deck = referenceDeck(reference, inputs, "ref_net");

    INFO("title, includes, instances, ramp and wire totals");
    CHECK(deck.rfind("* dewl reference net deck_check", 0) == 0);
    CHECK_THAT(deck, ContainsSubstring(".include \"" + inputs.netlist + "\""));
    CHECK_THAT(deck, ContainsSubstring("Xdrive1 in near1 vdd ref_drive_clkinvkapwr_2_A"));
    CHECK_THAT(deck, ContainsSubstring("Xcell in vdd 0 0 vdd vdd out sky130_fd_sc_hd__lpflow_clkinvkapwr_2"));
    CHECK_THAT(deck, ContainsSubstring("Xload2 far1 vdd ref_load_inputiso1p_1_A"));
    CHECK(deck.find("Xload3") == std::string::npos);

    // 120 ps from 20 % to 80 % is a 200 ps full ramp, here from 50 ps to 250 ps
    CHECK_THAT(deck, ContainsSubstring("PWL(0 {v_start} 5e-11 {v_start} 2.5e-10 {v_end})"));

    // 1000 um of met1: 0.125 / 0.14 ohm/um and 84.742976e-6 pF/um
    CHECK_THAT(deck, ContainsSubstring("rtotal=892.8571429 ctotal=8.4742976e-14"));

    // An inverting driver's output falls on a rising input
    CHECK_THAT(deck, ContainsSubstring("meas tran arrival1_r trig v(in) val=0.9 rise=1 targ v(far1) val=0.9 fall=1"));
    CHECK_THAT(deck, ContainsSubstring("meas tran low1_f when v(far1)=0.36 rise=1"));

    // Lumped pins take the place of every load cell
    reference.lumpedPins = 3e-15;
    std::string lumped = referenceDeck(reference, inputs, "ref_net");
    CHECK_THAT(lumped, ContainsSubstring("Cpins far1 0 3e-15"));
    CHECK(lumped.find("Xload") == std::string::npos);

    reference.sections = 45;
    CHECK_THROWS_AS(referenceDeck(reference, inputs, "ref_net"), dewl::Error);
}

TEST_CASE("reference wire agrees with dewl's own LEF reading", "[verify]") {
    INFO("the reference's worked numbers against the technology LEF as dewl reads it");
    const dewl::kit::Corner& corner = dewl::kit::corner("tt");
    for (const std::string layer : {"met1", "met2", "met3"}) {
        WirePerUm reference = referenceWire(layer, rcCornerOf("tt"));
        dewl::kit::WireRC read = dewl::kit::wireRC(dewl::kit::techLefPath(corner), layer);
        CHECK_THAT(reference.resistance, WithinRel(read.ohmPerUm, 1e-6));
        CHECK_THAT(reference.capacitance, WithinRel(read.faradPerUm, 1e-6));
    }
    CHECK_THAT(referenceWire("met1", "nom").capacitance, WithinRel(0.0847e-15, 1e-3));
    CHECK_THAT(referenceWire("met3", "max").resistance, WithinRel(0.056 / 0.3, 1e-9));
    CHECK_THROWS_AS(referenceWire("met1", "nokit"), dewl::Error);
    CHECK_THROWS_AS(rcCornerOf("nokit"), dewl::Error);
}

TEST_CASE("a log without a figure fails", "[verify]") {
    ReferenceCase reference;
    reference.name = "log_check";
    reference.stages = {{kIsobuf, "A", "met2", 1500}};
    reference.loads = {{kInputiso, "A", 1}};
    std::string complete =
        "cell1_r = 5.2e-10 targ= 6e-10 trig= 1e-10\narrival1_r = 6.1e-10\nlow1_r = 4.4e-10\nhigh1_r = 1.1e-09\n"
        "cell1_f = 2.4e-10\narrival1_f = 3.2e-10\nlow1_f = 5.6e-10\nhigh1_f = 3.8e-10\n";
    ReferenceResult result = readReference({"deck.sp", complete}, reference);
    CHECK_THAT(result.rise.delay(), WithinRel(6.1e-10, 1e-9));
    CHECK_THAT(result.rise.farSlew(), WithinRel(6.6e-10, 1e-9));
    CHECK_THAT(result.fall.farSlew(), WithinRel(1.8e-10, 1e-9));

    INFO("dropping any one figure must fail");
    std::istringstream lines(complete);
    std::string line;
    std::vector<std::string> all;
    while (std::getline(lines, line)) all.push_back(line);
    for (size_t skip = 0; skip < all.size(); ++skip) {
        std::string log;
        for (size_t i = 0; i < all.size(); ++i)
            if (i != skip) log += all[i] + "\n";
        CHECK_THROWS_AS(readReference({"deck.sp", log}, reference), dewl::Error);
    }
    CHECK_THROWS_AS(readReference({"deck.sp", ""}, reference), dewl::Error);
}

TEST_CASE("report names misses and prints the worst figures", "[verify]") {
    NetsReport report;
    report.corner = "tt";
    NetComparison inside{"n_inside", kIsobuf, "A to X", true, 104e-12, 100e-12, 200e-12, 205e-12, 0, 0};
    NetComparison past{"n_past", kClkinv, "A to Y", false, 30e-12, 27e-12, 100e-12, 100.5e-12, 0, 0};

    // Unequal ratios in both orders give the same worst
    for (bool pastFirst : {false, true}) {
        report.rows = pastFirst ? std::vector<NetComparison>{past, inside} : std::vector<NetComparison>{inside, past};
        std::ostringstream out;
        printNetsReport(report, out);
        std::string text = out.str();
        CHECK_THAT(text, ContainsSubstring("delay_error_ratio = 1.5000"));
        CHECK_THAT(text, ContainsSubstring("slew_error_ratio = 0.4878"));
        CHECK_THAT(text, ContainsSubstring("\nisobufsrc_4_delay_error_ratio = 0.8000\n"));
        CHECK_THAT(text, ContainsSubstring("\nisobufsrc_4_slew_error_ratio = 0.4878\n"));
        CHECK_THAT(text, ContainsSubstring("\nclkinvkapwr_2_delay_error_ratio = 1.5000\n"));
        CHECK_THAT(text, ContainsSubstring("\nclkinvkapwr_2_slew_error_ratio = 0.0995\n"));
        CHECK_THAT(text, ContainsSubstring("miss: " + kClkinv + " A to Y, input fall, net n_past, corner tt: delay"));
        CHECK(text.find("net n_inside, corner tt") == std::string::npos);
    }
    report.rows.clear();
    std::ostringstream out;
    CHECK_THROWS_AS(printNetsReport(report, out), dewl::Error);
}

TEST_CASE("path report takes the worst path in either order", "[verify]") {
    PathComparison small{"small", true, {100e-12, 200e-12}, {100e-12, 195e-12}, {50e-12, 60e-12}, {50e-12, 60e-12}, {}};
    PathComparison large{"large", false, {103e-12, 240e-12}, {100e-12, 200e-12}, {50e-12, 60e-12}, {50e-12, 60e-12}, {}};
    small.stageArcs = {kIsobuf + " A rise to X rise", kClkinv + " A rise to Y fall"};
    large.stageArcs = {kIsobuf + " A fall to X fall", kClkinv + " A fall to Y rise"};
    for (bool largeFirst : {false, true}) {
        std::ostringstream out;
        printPathsReport("tt", largeFirst ? std::vector<PathComparison>{large, small}
                                          : std::vector<PathComparison>{small, large},
                         out);
        CHECK_THAT(out.str(), ContainsSubstring("delay_error_pct = 20.000"));
        CHECK_THAT(out.str(), ContainsSubstring("small_rise_delay_error_pct = 2.564"));
        CHECK_THAT(out.str(), ContainsSubstring("\nisobufsrc_4_stage_delay_error_ratio = 0.6000\n"));
        CHECK_THAT(out.str(), ContainsSubstring("\nclkinvkapwr_2_stage_delay_error_ratio = 7.4000\n"));
        CHECK_THAT(out.str(), ContainsSubstring("miss: path large, input fall, corner tt"));
    }
}

TEST_CASE("stage slew figure takes the worst stage of any path in either order", "[verify]") {
    // 60 ps against 50 ps is 20 % off, four times the 5 % bound; 41.9 ps against 40 ps is 4.75 %, 0.95 of it
    PathComparison close{"close", true, {100e-12, 200e-12}, {100e-12, 200e-12}, {40e-12, 41.9e-12}, {40e-12, 40e-12}, {}};
    PathComparison wide{"wide", false, {100e-12, 200e-12}, {100e-12, 200e-12}, {60e-12, 80e-12}, {50e-12, 80e-12}, {}};
    wide.stageArcs = {"cellA A rise to output fall", "cellB A fall to output rise"};
    for (bool wideFirst : {false, true}) {
        std::vector<PathComparison> rows = wideFirst ? std::vector<PathComparison>{wide, close}
                                                     : std::vector<PathComparison>{close, wide};
        std::string where;
        CHECK_THAT(worstStageSlewRatio(rows, &where), WithinRel(4.0, 1e-9));
        CHECK(where == "wide fall stage 1");
        std::ostringstream out;
        printPathsReport("tt", rows, out);
        std::printf("verify: stage slew report, wide path %s\n", wideFirst ? "first" : "last");
        CHECK_THAT(out.str(), ContainsSubstring("slew_error_ratio = 4.0000"));
        CHECK_THAT(out.str(), ContainsSubstring("\ncellA_stage_delay_error_ratio = 0.0000\n"));
        CHECK_THAT(out.str(), ContainsSubstring("\ncellB_stage_delay_error_ratio = 0.0000\n"));
        CHECK_THAT(out.str(), ContainsSubstring("miss: path wide, input fall, stage 1 (cellA A rise to output fall)"));
        CHECK_THAT(out.str(), ContainsSubstring("Stage slew misses past the bound: 1"));
    }

    INFO("just inside and just past the bound, and the 2 ps floor of a fast edge");
    PathComparison edge{"edge", true, {1e-12}, {1e-12}, {41.9e-12}, {40e-12}, {}};
    CHECK(worstStageSlewRatio({edge}) < 1.0);
    edge.predictedSlew = {42.1e-12};
    CHECK(worstStageSlewRatio({edge}) > 1.0);
    edge.predictedSlew = {21.9e-12};
    edge.referenceSlew = {20e-12};
    CHECK_THAT(worstStageSlewRatio({edge}), WithinRel(0.95, 1e-9));

    INFO("a stage without its simulated slew fails");
    PathComparison missing{"missing", true, {1e-12, 2e-12}, {1e-12, 2e-12}, {40e-12, 50e-12}, {40e-12}, {}};
    CHECK_THROWS_AS(worstStageSlewRatio({missing}), dewl::Error);
    CHECK_THROWS_AS(worstStageSlewRatio({}), dewl::Error);
}

TEST_CASE("stage delay figure takes each stage alone and the worst of any path in either order", "[verify]") {
    // Stage 2 of "late" runs 240 - 100 = 140 ps against 200 - 100 = 100 ps, 40 % off, eight times the bound, while its
    // whole path is 20 % off; "close" has stage 2 at 104.9 ps against 100 ps, 0.98 of it
    PathComparison close{"close", true, {100e-12, 204.9e-12}, {100e-12, 200e-12}, {50e-12, 50e-12}, {50e-12, 50e-12}, {}};
    PathComparison late{"late", false, {100e-12, 240e-12}, {100e-12, 200e-12}, {50e-12, 50e-12}, {50e-12, 50e-12}, {}};
    late.stageArcs = {"cellA A fall to output rise", "cellB A rise to output fall"};
    for (bool lateFirst : {false, true}) {
        std::vector<PathComparison> rows = lateFirst ? std::vector<PathComparison>{late, close}
                                                     : std::vector<PathComparison>{close, late};
        std::string where;
        CHECK_THAT(worstStageDelayRatio(rows, &where), WithinRel(8.0, 1e-9));
        CHECK(where == "late fall stage 2");
        std::ostringstream out;
        printPathsReport("tt", rows, out);
        std::printf("verify: stage delay report, late path %s\n", lateFirst ? "first" : "last");
        CHECK_THAT(out.str(), ContainsSubstring("stage_delay_error_ratio = 8.0000"));
        CHECK_THAT(out.str(), ContainsSubstring("miss: path late, input fall, stage 2 (cellB A rise to output fall), "
                                                "corner tt: delay 140.0 ps against 100.0 ps"));
        CHECK_THAT(out.str(), ContainsSubstring("Stage delay misses past the bound: 1"));
    }

    INFO("a stage that is early by as much as another is late counts the same");
    PathComparison early{"early", true, {100e-12, 160e-12}, {100e-12, 200e-12}, {50e-12, 50e-12}, {50e-12, 50e-12}, {}};
    CHECK_THAT(worstStageDelayRatio({early}), WithinRel(8.0, 1e-9));

    INFO("just inside and just past the bound, and the 2 ps floor of a short stage");
    PathComparison edge{"edge", true, {100e-12, 204.9e-12}, {100e-12, 200e-12}, {50e-12, 50e-12}, {50e-12, 50e-12}, {}};
    CHECK(worstStageDelayRatio({edge}) < 1.0);
    edge.predictedArrival = {100e-12, 205.1e-12};
    CHECK(worstStageDelayRatio({edge}) > 1.0);
    edge.predictedArrival = {100e-12, 121.9e-12};
    edge.referenceArrival = {100e-12, 120e-12};
    CHECK_THAT(worstStageDelayRatio({edge}), WithinRel(0.95, 1e-9));

    INFO("a stage without its simulated arrival fails");
    PathComparison missing{"missing", true, {1e-12, 2e-12}, {1e-12}, {40e-12, 50e-12}, {40e-12, 50e-12}, {}};
    CHECK_THROWS_AS(worstStageDelayRatio({missing}), dewl::Error);
    CHECK_THROWS_AS(worstStageDelayRatio({}), dewl::Error);
    CHECK_THROWS_AS(stageDelay({1e-12}, 1), dewl::Error);
    PathComparison fewSlews{"short", true, {1e-12, 2e-12}, {1e-12, 2e-12}, {40e-12}, {40e-12}, {}};
    std::ostringstream out;
    CHECK_THROWS_AS(printPathsReport("tt", {fewSlews}, out), dewl::Error);
}

TEST_CASE("playback of a step behind R_T matches the RC charge", "[verify]") {
    setBenchEnvironment();
    BenchInputs inputs = benchInputs();

    // A 1 ps step at -20 ps through 10 kohm into 100 fF: tau = 1 ns, 50 % at ln 2 tau, 20-80 % in ln 4 tau
    Playback rising{"step_rise", true, 10e3, {{-40e-12, -20e-12, -19e-12, 5e-9}, {0.0, 0.0, 1.0, 1.0}}, "met3", 1.0,
                    100e-15};
    Playback falling = rising;
    falling.name = "step_fall";
    falling.outputRising = false;
    std::printf("verify: playing back two steps in ngspice\n");
    std::vector<PlaybackEdge> edges = runPlayback({rising, falling}, inputs, scratch("playback"));
    REQUIRE(edges.size() == 2);
    for (const PlaybackEdge& edge : edges) {
        CHECK_THAT(edge.delay, WithinAbs(-19.5e-12 + std::log(2.0) * 1e-9, 3e-12));
        CHECK_THAT(edge.slew, WithinAbs(std::log(4.0) * 1e-9, 3e-12));
    }
}
