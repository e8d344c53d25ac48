// Driver budget playback
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>
#include <vector>

#include "bench_scratch.hpp"
#include "shared.hpp"
#include "timing/net.hpp"
#include "util/error.hpp"
#include "verify/nets.hpp"
#include "verify/reference.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using namespace dewl::verify;
using dewl::timing::DriverTable;

namespace {

// The lazy buffer's waveforms settle through 1 kohm, while its R_T reads twice that
const double cellResistance = 1e3;
const double tableResistance = 2e3;

DriverTable lazyTable(bool outputRising) {
    DriverTable table = dewl::test::bufferTable(outputRising);
    table.slews = {20e-12, 200e-12, 600e-12};
    table.loads = {1e-15, 25e-15, 50e-15, 100e-15, 150e-15, 200e-15, 250e-15, 300e-15, 400e-15};
    table.resistance.assign(table.slews.size(), tableResistance);
    for (double slew : table.slews) {
        table.sources.emplace_back();
        table.waveforms.emplace_back();
        for (double load : table.loads) {
            table.waveforms.back().push_back(dewl::test::linearCell(slew, cellResistance, load));
            table.sources.back().push_back(
                dewl::timing::buildSource(table.waveforms.back().back(), tableResistance, load, "lazy"));
        }
    }
    table.shapes = {0.5};
    table.shapedSlews = table.slews;
    table.shapedLoads = table.loads;
    table.shapedWaveforms = {table.waveforms};
    return table;
}

// Receiver windows of one pin, far apart so that a swapped window shows
dewl::model::ReceiverTable windows(double first, double second) {
    return dewl::test::rampReceiver({5e-12, 2e-9}, {0.5e-15, 100e-15}, {{first, first}, {first, first}},
                                    {{second, second}, {second, second}});
}

// The lazy buffer on 2000 um of the reference met1, so that dewl and the playback see the same wire
dewl::timing::Models lazyModels() {
    WirePerUm met1 = referenceWire("met1", "nom");
    auto input = dewl::test::inputPin(5e-15, 5e-15, windows(1e-15, 12e-15), windows(2e-15, 8e-15));
    return dewl::test::selfLoadModels(lazyTable(true), lazyTable(false), input, 400e-15,
                                      {met1.resistance, met1.capacitance});
}

// Four of its own input pins on 2000 um, from a 200 ps input
dewl::timing::NetSpec lazyNet(bool inputRising) {
    return {"lazy", "driver", "A", "met1", 2000, {{"driver", "A", 4}}, 200e-12, inputRising};
}

std::string scratch(const std::string& name) { return dewl::test::processScratch("dewl_test_budget", name); }

double share(double value, double base) { return std::fabs(value - base) / std::fabs(base); }

// A playback log of one edge, crossings in seconds before the offset is taken off
const std::string completeLog = "low1 = 4.1e-10\nmiddle1 = 5e-10\nhigh1 = 6.5e-10\nend1 = 7.2e-10\n";

}  // namespace

TEST_CASE("an edge played back in its three parts agrees with dewl's own delay, slew and tail", "[verify][ngspice]") {
    dewl::test::setBenchEnvironment("dewl_test_budget");
    BenchInputs inputs = benchInputs();
    dewl::timing::Models models = lazyModels();

    // Time both edges, then play back every part of each in one deck
    std::vector<dewl::timing::EdgeResult> edges;
    std::vector<Playback> playbacks;
    for (bool inputRising : {true, false}) {
        edges.push_back(dewl::timing::timeNet(models, lazyNet(inputRising)).edge);
        for (const Playback& part : edgePlaybacks(edgeName(inputRising), edges.back(), "met1", 2000))
            playbacks.push_back(part);
    }
    REQUIRE(playbacks.size() == 2 * kPlaybackParts);
    std::printf("budget: playing back %zu line solves of the lazy buffer in ngspice\n", playbacks.size());
    std::vector<PlaybackEdge> played = runPlayback(playbacks, inputs, scratch("playback"));
    REQUIRE(played.size() == playbacks.size());

    for (size_t k = 0; k < edges.size(); ++k) {
        const dewl::timing::EdgeResult& edge = edges[k];
        const PlaybackEdge& first = played[kPlaybackParts * k];
        const PlaybackEdge& second = played[kPlaybackParts * k + 1];
        const PlaybackEdge& settling = played[kPlaybackParts * k + 2];
        AssembledPlayback assembled = assemblePlayback(first, second, settling);
        std::printf("budget: %s edge, delay %.3f ps against dewl's %.3f ps, slew %.3f ps against %.3f ps, tail %.4f "
                    "against %.4f, 90 %% at %.3f ps against %.3f ps\n",
                    k == 0 ? "rising" : "falling", assembled.delay * 1e12, edge.delay * 1e12, assembled.slew * 1e12,
                    edge.slew * 1e12, assembled.tail, edge.tail, assembled.farEndTail * 1e12, edge.farEndTail * 1e12);

        INFO("the assembled playback measures the model dewl times with");
        CHECK_THAT(assembled.delay, WithinRel(edge.delay, 1e-3));
        CHECK_THAT(assembled.slew, WithinRel(edge.slew, 1e-3));
        CHECK_THAT(assembled.farEndTail, WithinRel(edge.farEndTail, 1e-3));
        CHECK_THAT(assembled.tail, WithinRel(edge.tail, 1e-3));

        // The first window's source alone, the windows swapped, and no settling part each miss by far more
        double firstAlone = share(first.slew, edge.slew);
        double swapped = share(assemblePlayback(second, first, settling).slew, edge.slew);
        double unsettled = share(assemblePlayback(first, second, second).tail, edge.tail);
        std::printf("budget: the first window alone misses the slew by %.2f %%, swapped windows by %.2f %%, and the "
                    "tail without its settling part by %.2f %%\n",
                    firstAlone * 100, swapped * 100, unsettled * 100);
        CHECK(firstAlone > 0.05);
        CHECK(swapped > 0.05);
        CHECK(unsettled > 0.2);
    }
}

TEST_CASE("playback parts assemble as dewl's own edge does", "[verify]") {
    // 90 ps below 50 %, 80 ps above it and 30 ps to the tail level: a slew of 170 ps, a tail ratio of 30 / 170
    PlaybackEdge first{100e-12, 150e-12, 10e-12, 160e-12, 190e-12};
    PlaybackEdge second{110e-12, 140e-12, 50e-12, 190e-12, 230e-12};
    PlaybackEdge settling{300e-12, 200e-12, 200e-12, 400e-12, 430e-12};
    AssembledPlayback edge = assemblePlayback(first, second, settling);
    CHECK_THAT(edge.delay, WithinRel(100e-12, 1e-12));
    CHECK_THAT(edge.slew, WithinRel(170e-12, 1e-12));
    CHECK_THAT(edge.farEndTail, WithinRel(210e-12, 1e-12));
    CHECK_THAT(edge.tail, WithinRel(30.0 / 170.0, 1e-12));

    INFO("each part's crossings out of order fail");
    PlaybackEdge backwards = second;
    backwards.upper = backwards.delay - 1e-12;
    CHECK_THROWS_AS(assemblePlayback(first, backwards, settling), dewl::Error);
    backwards = settling;
    backwards.end = backwards.upper;
    CHECK_THROWS_AS(assemblePlayback(first, second, backwards), dewl::Error);
    backwards = first;
    backwards.lower = std::nan("");
    CHECK_THROWS_AS(assemblePlayback(backwards, second, settling), dewl::Error);
}

TEST_CASE("a garbled or missing playback output fails", "[verify]") {
    std::printf("budget: reading playback logs, whole and garbled\n");
    std::vector<PlaybackEdge> edges = readPlayback({"deck.sp", completeLog}, 1, 10e-12);
    REQUIRE(edges.size() == 1);
    CHECK_THAT(edges[0].lower, WithinAbs(400e-12, 1e-18));
    CHECK_THAT(edges[0].delay, WithinAbs(490e-12, 1e-18));
    CHECK_THAT(edges[0].slew, WithinAbs(240e-12, 1e-18));
    CHECK_THAT(edges[0].end, WithinAbs(710e-12, 1e-18));

    INFO("dropping any one figure, a failed measure or a second edge that is not there must fail");
    std::istringstream lines(completeLog);
    std::vector<std::string> all;
    for (std::string line; std::getline(lines, line);) all.push_back(line);
    for (size_t skip = 0; skip < all.size(); ++skip) {
        std::string log;
        for (size_t i = 0; i < all.size(); ++i)
            if (i != skip) log += all[i] + "\n";
        CHECK_THROWS_AS(readPlayback({"deck.sp", log}, 1, 0.0), dewl::Error);
    }
    CHECK_THROWS_AS(readPlayback({"deck.sp", "low1 = failed\nmiddle1 = 5e-10\nhigh1 = 6.5e-10\nend1 = 7.2e-10\n"}, 1,
                                 0.0),
                    dewl::Error);
    CHECK_THROWS_AS(readPlayback({"deck.sp", completeLog}, 2, 0.0), dewl::Error);
    CHECK_THROWS_AS(readPlayback({"deck.sp", ""}, 1, 0.0), dewl::Error);

    INFO("crossings out of order must fail");
    CHECK_THROWS_AS(readPlayback({"deck.sp", "low1 = 4.1e-10\nmiddle1 = 5e-10\nhigh1 = 4.9e-10\nend1 = 7.2e-10\n"}, 1,
                                 0.0),
                    dewl::Error);
    CHECK_THROWS_AS(readPlayback({"deck.sp", "low1 = 4.1e-10\nmiddle1 = 5e-10\nhigh1 = 6.5e-10\nend1 = 6.5e-10\n"}, 1,
                                 0.0),
                    dewl::Error);

    INFO("an edge without a part's source must fail");
    dewl::timing::EdgeResult edge = dewl::timing::timeNet(lazyModels(), lazyNet(true)).edge;
    CHECK(edgePlaybacks("lazy", edge, "met1", 2000).size() == kPlaybackParts);
    edge.settlingDrive.source = {};
    CHECK_THROWS_WITH(edgePlaybacks("lazy", edge, "met1", 2000), ContainsSubstring("lazy settling"));
}

TEST_CASE("playback budget terms take the worst net edge in either order", "[verify]") {
    // n_wide's playback misses transistor level by 20 % in delay, 10 % in slew and 40 % in tail, and its line misses
    // the playback's tail by 16.7 %. n_close's playback misses its delay by 1 %, its line the slew and tail by 1 %.
    NetComparison close{"n_close", "driver", "A to X", true, 101e-12, 100e-12, 202e-12, 200e-12, 50e-12, 50e-12,
                        101e-12, 200e-12, false, 0.202, 0.2, 0.2};
    NetComparison wide{"n_wide", "driver", "A to X", false, 120e-12, 100e-12, 220e-12, 200e-12, 50e-12, 50e-12,
                       120e-12, 220e-12, false, 0.21, 0.3, 0.18};
    for (bool wideFirst : {false, true}) {
        std::vector<NetComparison> rows = wideFirst ? std::vector<NetComparison>{wide, close}
                                                    : std::vector<NetComparison>{close, wide};
        std::printf("budget: terms with n_wide %s\n", wideFirst ? "first" : "last");
        BudgetTerms terms = playbackTerms(rows);
        CHECK_THAT(terms.driverDelay.value(), WithinRel(0.20, 1e-9));
        CHECK(terms.driverDelay.what() == "n_wide fall");
        CHECK_THAT(terms.driverTail.value(), WithinRel(0.40, 1e-9));
        CHECK(terms.driverTail.what() == "n_wide fall");
        CHECK_THAT(terms.lineTail.value(), WithinRel(0.21 / 0.18 - 1.0, 1e-9));
        CHECK(terms.lineTail.what() == "n_wide fall");
        CHECK_THAT(terms.lineSlew.value(), WithinRel(0.01, 1e-9));
        CHECK(terms.lineSlew.what() == "n_close rise");

        // Each term is printed with its net and edge, and the figures keep their names
        NetsReport report;
        report.corner = "tt";
        report.rows = rows;
        report.budget = terms;
        report.budget.pinsNet = "n_close";
        report.hasBudget = true;
        std::ostringstream out;
        printNetsReport(report, out);
        CHECK_THAT(out.str(), ContainsSubstring("driver model, tail     40.000 %  worst on n_wide fall"));
        CHECK_THAT(out.str(), ContainsSubstring("line, slew              1.000 %  worst on n_close rise"));
        CHECK_THAT(out.str(), ContainsSubstring("budget_driver_model_pct = 20.000"));
        CHECK_THAT(out.str(), ContainsSubstring("budget_driver_model_tail_pct = 40.000"));
        CHECK_THAT(out.str(), ContainsSubstring("budget_line_tail_pct = 16.667"));
        CHECK_THAT(out.str(), ContainsSubstring("n_wide                 fall    0.3000    0.1800    0.2100"));
    }

    INFO("a zero reference or no rows must fail");
    NetComparison zero = close;
    zero.referenceTail = 0.0;
    CHECK_THROWS_AS(playbackTerms({zero}), dewl::Error);
    CHECK_THROWS_AS(playbackTerms({}).driverDelay.value(), dewl::Error);
}

TEST_CASE("the reference measures the far end's tail from its upper slew threshold", "[verify]") {
    dewl::test::setBenchEnvironment("dewl_test_budget");
    BenchInputs inputs = benchInputs();
    ReferenceCase reference;
    reference.name = "tail_check";
    reference.stages = {{"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "A", "met1", 1000}};
    reference.loads = {{"sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", 1}};
    CHECK(referenceDeck(reference, inputs, "ref_net").find("tail_r") == std::string::npos);
    reference.farTail = true;
    std::string deck = referenceDeck(reference, inputs, "ref_net");

    INFO("the inverter's far end falls on a rising input, to 10 % of the supply");
    CHECK_THAT(deck, ContainsSubstring("meas tran tail_r when v(far1)=0.18 fall=1"));
    CHECK_THAT(deck, ContainsSubstring("meas tran tail_f when v(far1)=1.62 rise=1"));

    // A falling far end passes 80 % of its swing at 0.2 of the supply, the later of its two slew crossings
    std::string log = "cell1_r = 5e-11\narrival1_r = 2e-10\nlow1_r = 3e-10\nhigh1_r = 1e-10\ntail_r = 3.6e-10\n"
                      "cell1_f = 6e-11\narrival1_f = 2.5e-10\nlow1_f = 1.5e-10\nhigh1_f = 3.5e-10\ntail_f = 4e-10\n";
    ReferenceResult result = readReference({"deck.sp", log}, reference);
    CHECK_THAT(result.rise.farTailPart, WithinRel(60e-12, 1e-9));
    CHECK_THAT(result.rise.farTail(), WithinRel(0.3, 1e-9));
    CHECK_THAT(result.fall.farTailPart, WithinRel(50e-12, 1e-9));
    CHECK_THAT(result.fall.farTail(), WithinRel(0.25, 1e-9));

    INFO("a missing tail or one before the upper threshold must fail");
    std::string noTail = log;
    noTail.replace(noTail.find("tail_f"), 6, "gone_f");
    CHECK_THROWS_AS(readReference({"deck.sp", noTail}, reference), dewl::Error);
    std::string early = log;
    early.replace(early.find("tail_r = 3.6e-10"), 16, "tail_r = 2.9e-10");
    CHECK_THROWS_AS(readReference({"deck.sp", early}, reference), dewl::Error);
}
