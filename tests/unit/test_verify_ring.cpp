// Ring bench tests
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <unistd.h>

#include "bench_scratch.hpp"
#include "util/error.hpp"
#include "verify/reference.hpp"
#include "verify/ring.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using namespace dewl::verify;

namespace {

const std::string kIsobuf = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
const std::string kInputiso = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const std::string kClkinv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string kHeader = "ring,stage,cell,pin,layer,length_um,tap\n";

std::string scratch(const std::string& name) { return dewl::test::processScratch("dewl_test_ring", name); }

std::string writeScratch(const std::string& name, const std::string& text) {
    return dewl::test::writeProcessScratch("dewl_test_ring", name, text);
}

void setBenchEnvironment() { dewl::test::setBenchEnvironment("dewl_test_ring"); }

std::string row(const std::string& ring, int stage, const std::string& cell, const std::string& layer = "met1",
                const std::string& length = "800", const std::string& tap = "", const std::string& pin = "A") {
    return ring + "," + std::to_string(stage) + "," + cell + "," + pin + "," + layer + "," + length + "," + tap + "\n";
}

std::string threeInverters(const std::string& ring) {
    return row(ring, 1, kClkinv) + row(ring, 2, kClkinv) + row(ring, 3, kClkinv);
}

// Reading the file must fail, naming its line when one is given
void checkRefused(const std::string& name, const std::string& text, int line = 0) {
    std::string path = writeScratch(name, text);
    std::cout << "ring: refusing " << name << "\n";
    try {
        readRingCases(path);
        FAIL("read " << name << " without an error");
    } catch (const dewl::Error& error) {
        if (line > 0) CHECK_THAT(std::string(error.what()), ContainsSubstring(path + ":" + std::to_string(line)));
    }
}

RingCase threeStageRing() {
    RingCase ring;
    ring.name = "canned";
    ring.stages = {{kClkinv, "A", "met1", 800}, {kClkinv, "A", "met2", 600}, {kClkinv, "A", "met3", 300}};
    return ring;
}

// An ideal ring's crossings as the deck's measures report them, every edge a straight ramp whose 20-80 % time is
// its stage's slew
struct IdealRing {
    std::vector<bool> inverting;
    std::vector<double> delay[2];  // by stage, [0] far end rising
    std::vector<double> slew[2];
};

std::string idealLog(const IdealRing& ideal, const RingWindow& window, double lastCycleScale = 1.0) {
    size_t count = ideal.inverting.size();
    struct Event {
        size_t node;
        bool rising;
        double middle;
        double slew;
    };
    std::vector<Event> events = {{0, true, 100e-12, 50e-12}};
    double period = 0.0;
    for (int edge : {0, 1})
        for (size_t k = 0; k < count; ++k) period += ideal.delay[edge][k];
    while (events.back().middle < 12 * period) {
        const Event& last = events.back();
        size_t stage = last.node;
        bool rising = ideal.inverting[stage] ? !last.rising : last.rising;
        int edge = rising ? 0 : 1;
        events.push_back({(stage + 1) % count, rising, last.middle + ideal.delay[edge][stage], ideal.slew[edge][stage]});
    }

    // Stage 1's input, rising
    std::vector<double> rises;
    for (const Event& event : events)
        if (event.node == 0 && event.rising) rises.push_back(event.middle);
    int skipped = window.skipped;
    int cycles = window.cycles;
    double before = rises[skipped - 1];
    double start = rises[skipped];
    double end = rises[skipped + cycles];
    std::ostringstream log;
    char line[128];
    auto put = [&](const std::string& name, double value) {
        std::snprintf(line, sizeof line, "%-20s=  %.9e\n", name.c_str(), value);
        log << line;
    };
    put("ring_before", before);
    put("window_start", start);
    put("window_end", end);
    put("cycle_first", rises[skipped + 1] - rises[skipped]);
    put("cycle_last", lastCycleScale * (rises[skipped + cycles] - rises[skipped + cycles - 1]));

    // Far ends that miss the rails by a share that grows with the stage
    for (size_t node = 0; node < count; ++node) {
        put("far" + std::to_string(node + 1) + "_max", 1.8 * (1.0 - 0.01 * (node + 1)));
        put("far" + std::to_string(node + 1) + "_min", 1.8 * 0.002 * (node + 1));
    }

    // The first three crossings of each level from half a cycle before the window
    double from = start - 0.5 * (start - before);
    for (size_t node = 0; node < count; ++node) {
        for (bool rising : {true, false}) {
            for (int percent : {20, 50, 80}) {
                std::vector<double> times;
                for (const Event& event : events) {
                    if (event.node != node || event.rising != rising) continue;
                    double offset = (percent - 50) / 60.0 * event.slew;
                    double time = event.middle + (rising ? offset : -offset);
                    if (time > from) times.push_back(time);
                }
                std::sort(times.begin(), times.end());
                for (int occurrence = 1; occurrence <= 3; ++occurrence)
                    put("in" + std::to_string(node + 1) + "_" + (rising ? "r" : "f") + std::to_string(percent) + "_" +
                            std::to_string(occurrence),
                        times.at(occurrence - 1));
            }
        }
    }
    return log.str();
}

IdealRing idealThreeStages() {
    IdealRing ideal;
    ideal.inverting = {true, true, true};
    ideal.delay[0] = {100e-12, 150e-12, 90e-12};
    ideal.delay[1] = {120e-12, 130e-12, 110e-12};
    ideal.slew[0] = {60e-12, 80e-12, 50e-12};
    ideal.slew[1] = {70e-12, 75e-12, 55e-12};
    return ideal;
}

// A comparison whose stages agree exactly and whose period is off by `scale`
RingComparison comparison(const std::string& name, double period, double scale) {
    RingComparison row;
    row.ring = name;
    row.stages = {"clkinvkapwr_2 A met1:800um", "clkinvkapwr_2 A met2:600um", "clkinvkapwr_2 A met3:300um"};
    row.reference.period = period;
    row.reference.windowStart = 2.5 * period;
    row.reference.windowEnd = 4.5 * period;
    row.reference.firstCycle = period;
    row.reference.lastCycle = period;
    row.predictedPeriod = scale * period;
    for (int edge : {0, 1}) {
        row.reference.delay[edge] = {100e-12, 120e-12, 110e-12};
        row.reference.slew[edge] = {80e-12, 90e-12, 70e-12};
        row.predictedDelay[edge] = row.reference.delay[edge];
        row.predictedSlew[edge] = row.reference.slew[edge];
        row.reference.start[edge] = {0.0, 0.01, 0.002};
        row.predictedStart[edge] = {0.0, 0.011, 0.0};
    }
    return row;
}

}  // namespace

TEST_CASE("ring cases are read and garbled ones fail", "[ring]") {
    std::cout << "ring: reading a good case file\n";
    std::string good = writeScratch(
        "rings_good.csv", "# rings\n" + kHeader + row("tapped", 1, kClkinv, "met1", "800") +
                              row("tapped", 2, kClkinv, "met2", "1500", kInputiso) +
                              row("tapped", 3, kClkinv, "met3", "100") + row("mixed", 1, kIsobuf, "met3", "3100") +
                              row("mixed", 2, kIsobuf, "met1", "250") + row("mixed", 3, kClkinv, "met2", "1400"));
    std::vector<RingCase> rings = readRingCases(good);
    REQUIRE(rings.size() == 2);
    CHECK(rings[0].name == "tapped");
    REQUIRE(rings[0].stages.size() == 3);
    CHECK(rings[0].stages[1].layer == "met2");
    CHECK(rings[0].stages[1].lengthUm == 1500);
    CHECK(rings[0].tapCell == kInputiso);
    CHECK(rings[0].tapStage == 1);
    CHECK(rings[1].tapCell.empty());
    CHECK(rings[1].stages[0].cell == kIsobuf);

    // dewl loads the tap as the deck does
    dewl::timing::RingSpec spec = ringSpec(rings[0]);
    CHECK(spec.stages.size() == 3);
    CHECK(spec.tapCell == kInputiso);
    CHECK(spec.tapPin == "A");
    CHECK(spec.tapStage == 1);
    CHECK(spec.tapOutput == kOutputLoad);
    CHECK(ringSpec(rings[1]).tapCell.empty());

    INFO("each garbled file must fail, naming its line");
    CHECK_THROWS_AS(readRingCases(scratch("no_such_rings.csv")), dewl::Error);
    checkRefused("rings_empty.csv", kHeader);
    checkRefused("rings_header.csv", "ring,stage,cell\n" + threeInverters("r"), 1);
    checkRefused("rings_short.csv", kHeader + "r,1," + kClkinv + ",A,met1,800\n", 2);
    checkRefused("rings_nocell.csv", kHeader + row("r", 1, "") + row("r", 2, kClkinv) + row("r", 3, kClkinv), 2);
    checkRefused("rings_nolayer.csv", kHeader + row("r", 1, kClkinv, "") + row("r", 2, kClkinv) + row("r", 3, kClkinv),
                 2);
    checkRefused("rings_length.csv", kHeader + row("r", 1, kClkinv) + row("r", 2, kClkinv, "met1", "long") +
                                         row("r", 3, kClkinv),
                 3);
    checkRefused("rings_negative.csv", kHeader + row("r", 1, kClkinv, "met1", "-5") + row("r", 2, kClkinv) +
                                           row("r", 3, kClkinv),
                 2);
    checkRefused("rings_nolength.csv", kHeader + row("r", 1, kClkinv, "met1", "") + row("r", 2, kClkinv) +
                                           row("r", 3, kClkinv),
                 2);
    checkRefused("rings_layer.csv", kHeader + row("r", 1, kClkinv) + row("r", 2, kClkinv, "met7") + row("r", 3, kClkinv),
                 3);
    checkRefused("rings_pin.csv", kHeader + row("r", 1, kClkinv, "met1", "800", "", "B") + row("r", 2, kClkinv) +
                                      row("r", 3, kClkinv),
                 2);
    checkRefused("rings_cell.csv", kHeader + row("r", 1, "nokit_inv_1") + row("r", 2, kClkinv) + row("r", 3, kClkinv),
                 2);
    checkRefused("rings_tapcell.csv", kHeader + row("r", 1, kClkinv, "met1", "800", "nokit_inv_1") +
                                          row("r", 2, kClkinv) + row("r", 3, kClkinv),
                 2);
    checkRefused("rings_taps.csv", kHeader + row("r", 1, kClkinv, "met1", "800", kInputiso) +
                                       row("r", 2, kClkinv) + row("r", 3, kClkinv, "met1", "800", kClkinv),
                 4);
    checkRefused("rings_apart.csv", kHeader + threeInverters("a") + threeInverters("b") + threeInverters("a"), 8);
    checkRefused("rings_gap.csv", kHeader + row("r", 1, kClkinv) + row("r", 3, kClkinv) + row("r", 4, kClkinv), 3);
    checkRefused("rings_first.csv", kHeader + row("r", 2, kClkinv) + row("r", 3, kClkinv) + row("r", 4, kClkinv), 2);
    checkRefused("rings_name.csv", kHeader + threeInverters("ring-1"), 2);
    checkRefused("rings_noname.csv", kHeader + threeInverters(""), 2);
    checkRefused("rings_two.csv", kHeader + row("r", 1, kClkinv) + row("r", 2, kClkinv) + threeInverters("s"), 3);
    checkRefused("rings_even.csv", kHeader + threeInverters("r") + row("r", 4, kClkinv), 5);
    checkRefused("rings_buffers.csv", kHeader + row("r", 1, kIsobuf) + row("r", 2, kIsobuf) + row("r", 3, kInputiso),
                 4);
}

TEST_CASE("ring deck starts from its conflict and stops inside the step limit", "[ring]") {
    setBenchEnvironment();
    BenchInputs inputs = benchInputs();
    RingCase ring = threeStageRing();
    ring.name = "deck_ring";
    RingWindow window;
    std::cout << "ring: deck of a three-stage ring\n";
    std::string deck = ringDeck(ring, inputs, window);

    INFO("title, includes, stages and wire totals");
    CHECK(deck.rfind("* dewl reference ring deck_ring", 0) == 0);
    CHECK_THAT(deck, ContainsSubstring(".include \"" + inputs.header + "\""));
    CHECK_THAT(deck, ContainsSubstring(".include \"" + inputs.netlist + "\""));
    CHECK_THAT(deck, ContainsSubstring("set num_threads=1"));
    CHECK_THAT(deck, ContainsSubstring("Xdrive1 far3 near1 vdd ref_drive_clkinvkapwr_2_A"));
    CHECK_THAT(deck, ContainsSubstring("Xdrive2 far1 near2 vdd ref_drive_clkinvkapwr_2_A"));
    CHECK_THAT(deck, ContainsSubstring("Xwire1 near1 far1 ref_wire30 rtotal=714.2857143 ctotal=6.77943808e-14"));
    CHECK_THAT(deck, ContainsSubstring("Xwire3 near3 far3 ref_wire30"));
    CHECK(deck.find("Xtap") == std::string::npos);

    // Stage 1's input (near3) starts low and its output low too, the one conflict of the odd ring
    CHECK_THAT(deck, ContainsSubstring(".ic v(near1)=0 v(near2)=1.8 v(near3)=0\n"));
    CHECK(deck.find("uic") == std::string::npos);

    // Stop at the bound, inside the step limit
    double stop = ringStopTime(ring, "nom", window);
    CHECK_THAT(stop, WithinRel(5 * periodBound(ring, "nom"), 1e-12));
    CHECK(stop / 1e-12 <= kMaxRingSteps);
    CHECK_THAT(deck, ContainsSubstring("tran 1e-12 " + dewl::spice::number(stop) + " 0 1e-12\n"));

    // Window on stage 1's input, crossings from half a cycle before it
    CHECK_THAT(deck, ContainsSubstring("meas tran ring_before when v(far3)=0.9 rise=2\n"));
    CHECK_THAT(deck, ContainsSubstring("meas tran window_end when v(far3)=0.9 rise=5\n"));
    CHECK_THAT(deck,
               ContainsSubstring("meas tran cycle_last trig v(far3) val=0.9 rise=4 targ v(far3) val=0.9 rise=5\n"));
    CHECK_THAT(deck, ContainsSubstring("meas tran in2_f80_3 when v(far1)=1.44 fall=3 td=$&stage_start\n"));
    CHECK_THAT(deck, ContainsSubstring("meas tran in1_r20_1 when v(far3)=0.36 rise=1 td=$&stage_start\n"));
    CHECK_THAT(deck, ContainsSubstring("save v(far1) v(far2) v(far3)\n"));

    // The tap loads its stage's far end
    ring.tapCell = kInputiso;
    ring.tapStage = 1;
    std::string tapped = ringDeck(ring, inputs, window);
    CHECK_THAT(tapped, ContainsSubstring("Xtap far2 vdd ref_load_inputiso1p_1_A\n"));
    CHECK(periodBound(ring, "nom") > periodBound(threeStageRing(), "nom"));

    INFO("a ring past the step limit and a window too short fail");
    RingCase slow;
    slow.name = "slow";
    slow.stages.assign(41, ReferenceStage{kInputiso, "A", "met1", 1500});
    slow.stages.back() = {kClkinv, "A", "met1", 100};
    std::cout << "ring: refusing a stop time past " << kMaxRingSteps << " steps\n";
    CHECK(ringStopTime(slow, "nom", window) / 1e-12 > kMaxRingSteps);
    CHECK_THROWS_WITH(ringDeck(slow, inputs, window), ContainsSubstring("200000"));
    RingWindow once = window;
    once.cycles = 1;
    CHECK_THROWS_AS(ringDeck(ring, inputs, once), dewl::Error);
    RingWindow noStart = window;
    noStart.skipped = 0;
    CHECK_THROWS_AS(ringDeck(ring, inputs, noStart), dewl::Error);
}

TEST_CASE("ring stage picker takes the least and greatest crossings in either order", "[ring]") {
    EdgeCrossings input{{}, {1e-9, 3e-9, 5e-9}, {}};
    EdgeCrossings rising{{1.3e-9, 3.3e-9, 5.3e-9}, {1.4e-9, 3.4e-9, 5.4e-9}, {1.5e-9, 3.5e-9, 5.5e-9}};
    for (bool reversed : {false, true}) {
        std::cout << "ring: picking a rising far end, crossings " << (reversed ? "latest" : "earliest") << " first\n";
        EdgeCrossings in = input;
        EdgeCrossings far = rising;
        if (reversed) {
            std::reverse(in.middle.begin(), in.middle.end());
            std::reverse(far.low.begin(), far.low.end());
            std::reverse(far.middle.begin(), far.middle.end());
            std::reverse(far.high.begin(), far.high.end());
        }
        StagePick pick = pickStage(in, far, true, 2e-9, "rising");
        CHECK_THAT(pick.start, WithinAbs(3e-9, 1e-18));
        CHECK_THAT(pick.end, WithinAbs(3.4e-9, 1e-18));
        CHECK_THAT(pick.delay(), WithinAbs(0.4e-9, 1e-18));
        CHECK_THAT(pick.early, WithinAbs(3.3e-9, 1e-18));
        CHECK_THAT(pick.slew(), WithinAbs(0.2e-9, 1e-18));

        // A falling far end runs from its 80 % crossing to its 20 % one
        EdgeCrossings falling{far.high, far.middle, far.low};
        StagePick fall = pickStage(in, falling, false, 2e-9, "falling");
        CHECK_THAT(fall.early, WithinAbs(3.3e-9, 1e-18));
        CHECK_THAT(fall.late, WithinAbs(3.5e-9, 1e-18));
    }

    // A window opening on a crossing takes it
    CHECK_THAT(pickStage(input, rising, true, 3e-9, "at").start, WithinAbs(3e-9, 1e-18));

    INFO("a missing crossing fails");
    std::cout << "ring: refusing missing crossings\n";
    CHECK_THROWS_AS(pickStage(input, rising, true, 5.1e-9, "late window"), dewl::Error);
    CHECK_THROWS_AS(pickStage(EdgeCrossings{{}, {}, {}}, rising, true, 0.0, "no input"), dewl::Error);
    EdgeCrossings early = rising;
    early.middle = {1.4e-9, 2.4e-9};
    CHECK_THROWS_AS(pickStage(input, early, true, 2e-9, "no far end after"), dewl::Error);
    EdgeCrossings noLow = rising;
    noLow.low = {3.45e-9};
    CHECK_THROWS_AS(pickStage(input, noLow, true, 2e-9, "no 20 %"), dewl::Error);
    EdgeCrossings noHigh = rising;
    noHigh.high = {1.5e-9};
    CHECK_THROWS_AS(pickStage(input, noHigh, true, 2e-9, "no 80 %"), dewl::Error);

    // A 20 % crossing of an earlier edge spans another 50 % crossing
    EdgeCrossings gap = rising;
    gap.low = {1.3e-9, 5.3e-9};
    CHECK_THROWS_AS(pickStage(input, gap, true, 2e-9, "gap"), dewl::Error);
    EdgeCrossings broken = rising;
    broken.high[1] = std::nan("");
    CHECK_THROWS_AS(pickStage(input, broken, true, 2e-9, "not finite"), dewl::Error);
}

TEST_CASE("ring period reader names a miss just past 10 % and not one just inside", "[ring]") {
    RingCase ring = threeStageRing();
    IdealRing ideal = idealThreeStages();
    RingWindow window;
    std::cout << "ring: reading a canned log of an ideal three-stage ring\n";
    RingReference reference = readRingReference({"canned.sp", idealLog(ideal, window)}, ring, window, 1.8);
    CHECK_THAT(reference.period, WithinRel(700e-12, 1e-6));
    CHECK_THAT(reference.firstCycle, WithinRel(700e-12, 1e-6));
    CHECK_THAT(reference.windowEnd - reference.windowStart, WithinRel(1400e-12, 1e-6));
    for (int edge : {0, 1}) {
        REQUIRE(reference.delay[edge].size() == 3);
        REQUIRE(reference.start[edge].size() == 3);
        for (size_t k = 0; k < 3; ++k) {
            CHECK_THAT(reference.delay[edge][k], WithinAbs(ideal.delay[edge][k], 1e-16));
            CHECK_THAT(reference.slew[edge][k], WithinAbs(ideal.slew[edge][k], 1e-16));
        }
    }

    // A rising far end starts from its low, a falling one from its high
    for (size_t k = 0; k < 3; ++k) {
        CHECK_THAT(reference.start[0][k], WithinAbs(0.002 * (k + 1), 1e-9));
        CHECK_THAT(reference.start[1][k], WithinAbs(0.01 * (k + 1), 1e-9));
    }

    // Just past and just inside 10 % on the period
    for (double scale : {1.1001, 0.8999, 1.0999, 0.9001}) {
        RingComparison row;
        row.ring = "canned";
        row.stages = {"one", "two", "three"};
        row.reference = reference;
        row.predictedPeriod = scale * reference.period;
        for (int edge : {0, 1}) {
            row.predictedDelay[edge] = reference.delay[edge];
            row.predictedSlew[edge] = reference.slew[edge];
            row.predictedStart[edge] = reference.start[edge];
        }
        std::ostringstream out;
        printRingReport("tt", {row}, window, out);
        std::string text = out.str();
        bool past = std::fabs(scale - 1.0) > 0.1;
        std::cout << "ring: period off by " << 100.0 * (scale - 1.0) << " %, " << (past ? "a miss" : "no miss") << "\n";
        CHECK_THAT(text, ContainsSubstring(past ? "Period misses past 10 %: 1" : "Period misses past 10 %: 0"));
        CHECK((text.find("miss: ring canned, corner tt: period") != std::string::npos) == past);
        CHECK_THAT(text, ContainsSubstring("canned_period_error_pct = "));
        CHECK_THAT(text, ContainsSubstring("cycles 3 to 4"));
    }

    INFO("a start-up still settling, a missing figure or an empty log fails");
    std::cout << "ring: refusing an unsettled start-up and a missing figure\n";
    CHECK_NOTHROW(readRingReference({"canned.sp", idealLog(ideal, window, 1.0009)}, ring, window, 1.8));
    CHECK_THROWS_WITH(readRingReference({"canned.sp", idealLog(ideal, window, 1.0011)}, ring, window, 1.8),
                      ContainsSubstring("start-up not passed"));
    std::string complete = idealLog(ideal, window);
    for (std::string name : {"window_start", "cycle_last", "in2_f50_2", "in3_r80_3", "far2_max", "far3_min"}) {
        std::istringstream lines(complete);
        std::string line;
        std::string log;
        while (std::getline(lines, line))
            if (line.rfind(name + " ", 0) != 0) log += line + "\n";
        CHECK_THROWS_AS(readRingReference({"canned.sp", log}, ring, window, 1.8), dewl::Error);
    }
    CHECK_THROWS_AS(readRingReference({"canned.sp", ""}, ring, window, 1.8), dewl::Error);
    CHECK_THROWS_AS(ringPeriodErrorPct(std::nan(""), 1e-9), dewl::Error);
    CHECK_THROWS_AS(ringPeriodErrorPct(1e-9, 0.0), dewl::Error);
}

TEST_CASE("worst ring is picked in either order", "[ring]") {
    RingComparison close = comparison("close", 700e-12, 1.03);
    RingComparison wide = comparison("wide", 900e-12, 0.93);
    wide.predictedDelay[1][2] = 1.2 * wide.reference.delay[1][2];
    wide.predictedSlew[0][1] = 1.08 * wide.reference.slew[0][1];
    wide.reference.start[1][0] = 0.03;
    close.reference.start[0][2] = 0.025;
    for (bool wideFirst : {false, true}) {
        std::cout << "ring: worst of two rings, wide ring " << (wideFirst ? "first" : "last") << "\n";
        std::vector<RingComparison> rows =
            wideFirst ? std::vector<RingComparison>{wide, close} : std::vector<RingComparison>{close, wide};
        std::string where;
        CHECK_THAT(worstPeriodError(rows, &where), WithinRel(7.0, 1e-9));
        CHECK(where == "wide");
        std::ostringstream out;
        printRingReport("tt", rows, RingWindow{}, out);
        std::string text = out.str();
        CHECK_THAT(text, ContainsSubstring("period_error_pct = 7.000\n"));
        CHECK_THAT(text, ContainsSubstring("close_period_error_pct = 3.000\n"));
        CHECK_THAT(text, ContainsSubstring("wide_period_error_pct = 7.000\n"));
        CHECK_THAT(text, ContainsSubstring("stage_delay_error_pct = 20.000\n"));
        CHECK_THAT(text, ContainsSubstring("stage_delay_error_ratio = 4.0000\n"));
        CHECK_THAT(text, ContainsSubstring("stage_slew_error_ratio = 1.6000\n"));
        CHECK_THAT(text, ContainsSubstring("start_miss_pct = 3.000\n"));
        CHECK_THAT(text, ContainsSubstring("\nclkinvkapwr_2_stage_delay_error_ratio = 4.0000\n"));
        CHECK_THAT(text, ContainsSubstring("Largest share of the swing a far end misses: ring wide, stage 1"));
        CHECK_THAT(text, ContainsSubstring("Period misses past 10 %: 0"));
        CHECK_THAT(text, ContainsSubstring("miss: ring wide, stage 3 (clkinvkapwr_2 A met3:300um), far end fall"));
        CHECK_THAT(text, ContainsSubstring("miss: ring wide, stage 2 (clkinvkapwr_2 A met2:600um), far end rise"));
    }
    CHECK_THROWS_AS(worstPeriodError({}), dewl::Error);
    std::ostringstream out;
    CHECK_THROWS_AS(printRingReport("tt", {}, RingWindow{}, out), dewl::Error);
    RingComparison broken = close;
    broken.predictedDelay[0][1] = std::nan("");
    CHECK_THROWS_WITH(printRingReport("tt", {broken}, RingWindow{}, out), ContainsSubstring("not finite"));
    RingComparison shortRow = close;
    shortRow.reference.slew[1].pop_back();
    CHECK_THROWS_AS(printRingReport("tt", {shortRow}, RingWindow{}, out), dewl::Error);
    RingComparison noStart = close;
    noStart.predictedStart[1].pop_back();
    CHECK_THROWS_WITH(printRingReport("tt", {noStart}, RingWindow{}, out), ContainsSubstring("starts"));
    RingComparison badStart = close;
    badStart.reference.start[0][2] = std::nan("");
    CHECK_THROWS_WITH(printRingReport("tt", {badStart}, RingWindow{}, out), ContainsSubstring("not finite"));
}

TEST_CASE("the ring bench fails without the signoff netlist", "[ring]") {
    setBenchEnvironment();
    std::cout << "ring: running dewl verify ring with no $SIGNOFF_NETLIST\n";
    std::string command = std::string("env -u SIGNOFF_NETLIST ") + DEWL_BINARY + " verify ring > " +
                          scratch("bench.out") + " 2>&1";
    CHECK(std::system(command.c_str()) != 0);
}
