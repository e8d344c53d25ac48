// Ladders bench tests
#include <algorithm>
#include <cmath>
#include <limits>
#include <filesystem>
#include <iostream>
#include <string>
#include <unistd.h>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include "ladder/choice.hpp"
#include "util/error.hpp"
#include "verify/ladders.hpp"
#include "verify/poles.hpp"
#include "views/spice_ladder.hpp"

using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using dewl::ladder::Kind;
using dewl::verify::ReferencePoint;

namespace {

// ngspice 45 output of the pi3 reference deck at rt 0, ct 0 and rt 0, ct 0.01
const std::string canned = R"(
Note: No compatibility mode selected!


Circuit: * reference pi ladder of 3 sections, each c/2n, r/n, c/2n

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
POINT 0 0 1
marker = 1.000000000000e+00
pole(1) = -3.35884572681e+01,0.000000000000e+00
pole(2) = -1.80000000000e+01,0.000000000000e+00
pole(3) = -2.41154273188e+00,0.000000000000e+00
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
near                                         0
n1                                           0
n2                                           0
far                                          0
vin#branch                                   0


No. of Data Rows : 4035
t50                 =  3.776630e-01
t90                 =  1.045360e+00
TIMES 0 0
t50 = 3.776630000000e-01
t90 = 1.045360000000e+00
END 0 0
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
POINT 0 0.01 1
marker = 1.000000000000e+00
pole(1) = -3.29696727553e+01,0.000000000000e+00
pole(2) = -1.76474130568e+01,0.000000000000e+00
pole(3) = -2.36404626342e+00,0.000000000000e+00
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
near                                         0
n1                                           0
n2                                           0
far                                          0
vin#branch                                   0


No. of Data Rows : 4035
t50                 =  3.852013e-01
t90                 =  1.066313e+00
TIMES 0 0.01
t50 = 3.852013000000e-01
t90 = 1.066313000000e+00
END 0 0.01
Note: Simulation executed from .control section
)";

std::vector<ReferencePoint> asked() {
    return {dewl::verify::referencePoint(0.0, 0.0), dewl::verify::referencePoint(0.0, 0.01)};
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t position = text.find(from);
    REQUIRE(position != std::string::npos);
    return text.replace(position, from.size(), to);
}

size_t occurrences(const std::string& text, const std::string& part) {
    size_t count = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
    return count;
}

}  // namespace

TEST_CASE("a reference deck holds its kind's sections and nothing from dewl's ladders", "[ladders]") {
    std::cout << "ladders: reference decks\n";
    std::vector<ReferencePoint> driven{dewl::verify::referencePoint(0.1, 0.0), dewl::verify::referencePoint(2.0, 5.0)};
    auto pi = dewl::verify::referenceDeck(Kind::Pi, 3, driven, true);
    CHECK(pi.rfind("* Reference pi ladder", 0) == 0);
    CHECK(pi.find(".param stages=3\n.subckt pisec a b\nc1 a 0 {0.5/stages}\nr1 a b {1/stages}\nc2 b 0 {0.5/stages}\n") !=
          std::string::npos);
    CHECK(pi.find("xs1 near n1 pisec\nxs2 n1 n2 pisec\nxs3 n2 far pisec\n") != std::string::npos);
    CHECK(occurrences(pi, "\nxs") == 3);
    CHECK(occurrences(pi, ".subckt") == 1);
    CHECK(pi.find("rdrv src near 1") != std::string::npos);
    CHECK(pi.find("alter rdrv = 0.1\nalter cload = 0\npz src 0 far 0 vol pol\n") != std::string::npos);
    CHECK(pi.find("alter rdrv = 2\nalter cload = 5\n") != std::string::npos);
    CHECK(occurrences(pi, "echo TIMES ") == 2);
    CHECK(occurrences(pi, "echo POINT ") == 2);

    // The subcircuit dewl writes for the same ladder shares no element line with the reference
    auto written = dewl::views::ladderSubckt(Kind::Pi, 3, 1.0, 1.0, "dewl_pi3", "pi3");
    CHECK(pi.find("dewl_") == std::string::npos);
    CHECK(pi.find("c1a near 0") == std::string::npos);
    CHECK(written.find("c1a near 0") != std::string::npos);

    // Each kind has its own template
    auto l = dewl::verify::referenceDeck(Kind::L, 2, driven, false);
    CHECK(l.find(".subckt lsec a b\nr1 a b {1/stages}\nc1 b 0 {1/stages}\n") != std::string::npos);
    CHECK(occurrences(l, "\nxs") == 2);
    CHECK(l.find("pz ") == std::string::npos);
    auto t = dewl::verify::referenceDeck(Kind::T, 1, asked(), true);
    CHECK(t.find(".subckt tsec a b\nr1 a m {0.5/stages}\nc1 m 0 {1/stages}\nr2 m b {0.5/stages}\n") !=
          std::string::npos);
    CHECK(t.find("xs1 near far tsec\n") != std::string::npos);

    // R_T = 0 drives the near end, with no resistor to alter
    CHECK(t.find("vin near 0") != std::string::npos);
    CHECK(t.find("rdrv src") == std::string::npos);
    CHECK(t.find("alter rdrv") == std::string::npos);
    CHECK(t.find("pz near 0 far 0 vol pol") != std::string::npos);
}

TEST_CASE("a reference deck refuses mixed drivers, no point or no section", "[ladders]") {
    std::cout << "ladders: deck refusals\n";
    std::vector<ReferencePoint> mixed{dewl::verify::referencePoint(0.0, 1.0), dewl::verify::referencePoint(1.0, 1.0)};
    CHECK_THROWS_AS(dewl::verify::referenceDeck(Kind::L, 1, mixed, false), dewl::Error);
    CHECK_THROWS_AS(dewl::verify::referenceDeck(Kind::L, 1, {}, false), dewl::Error);
    CHECK_THROWS_AS(dewl::verify::referenceDeck(Kind::L, 0, asked(), false), dewl::Error);
    CHECK_THROWS_AS(dewl::verify::referencePoint(-1.0, 0.0), dewl::Error);
}

TEST_CASE("a point's run covers its slowest ladder", "[ladders]") {
    std::cout << "ladders: run lengths\n";
    auto point = dewl::verify::referencePoint(2.0, 5.0);
    CHECK_THAT(point.stop, WithinRel(4.0 * 18.0, 1e-15));
    CHECK_THAT(point.rise, WithinRel(4.0 * 18.0e-7, 1e-12));
    CHECK(point.steps == dewl::verify::transientSteps);
}

TEST_CASE("a canned reference log is read", "[ladders]") {
    std::cout << "ladders: canned log\n";
    auto points = dewl::verify::parseTimesLog(canned, asked());
    REQUIRE(points.size() == 2);

    // Times count from the ramp's midpoint
    CHECK_THAT(points[0].t50, WithinRel(0.377663 - 2e-7, 1e-12));
    CHECK_THAT(points[0].t90, WithinRel(1.04536 - 2e-7, 1e-12));
    CHECK_THAT(points[1].t50, WithinRel(0.3852013 - 0.5 * 4.04e-7, 1e-12));

    // The poles of the same log, three a run with R_T = 0
    std::vector<dewl::verify::PzRun> runs(2);
    runs[1].ct = 0.01;
    auto pz = dewl::verify::parsePzLog(canned, runs, [](const dewl::verify::PzRun& run) {
        return dewl::verify::referencePoleCount(Kind::Pi, 3, run.rt, run.ct);
    });
    CHECK(pz[0].rejected.empty());
    CHECK_THAT(dewl::verify::smallestSigma(pz[0].poles), WithinRel(2.41154273188, 1e-12));
    auto lost = dewl::verify::parsePzLog(replaced(canned, "pole(2) = -1.80000000000e+01,0.000000000000e+00\n", ""),
                                         runs, [](const dewl::verify::PzRun& run) {
                                             return dewl::verify::referencePoleCount(Kind::Pi, 3, run.rt, run.ct);
                                         });
    CHECK(lost[0].rejected == "2 poles, not 3");
}

TEST_CASE("a missing or garbled measure fails", "[ladders]") {
    std::cout << "ladders: garbled logs\n";
    using dewl::verify::parseTimesLog;
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "t90 = 1.045360000000e+00\n", ""), asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "t50 = 3.852013000000e-01\n", ""), asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "t50 = 3.776630000000e-01", "t50 = 3.77x6630000000e-01"), asked()),
                    dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "t50 = 3.776630000000e-01", "t50 = nan"), asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "t50 = 3.776630000000e-01", "t50 = -3.776630000000e-01"), asked()),
                    dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "t90 = 1.045360000000e+00\n", "t50 = 1.045360000000e+00\n"),
                                  asked()),
                    dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "END 0 0\n", "Warning: stray\nEND 0 0\n"), asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "END 0 0\n", ""), asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "END 0 0.01\n", ""), asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "END 0 0\n", "END 0 1\n"), asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "TIMES 0 0.01", "TIMES 0 0.02"), asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(replaced(canned, "TIMES 0 0.01", "TIMES 0"), asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(canned.substr(0, canned.find("TIMES 0 0.01")), asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog(canned + "TIMES 1 1\nt50 = 1\nt90 = 2\nEND 1 1\n", asked()), dewl::Error);
    CHECK_THROWS_AS(parseTimesLog("", asked()), dewl::Error);
}

TEST_CASE("reference pole counts follow each kind's nodes", "[ladders]") {
    std::cout << "ladders: pole counts\n";
    using dewl::verify::referencePoleCount;
    CHECK(referencePoleCount(Kind::L, 3, 0.0, 0.0) == 3);
    CHECK(referencePoleCount(Kind::L, 3, 1.0, 1.0) == 3);
    CHECK(referencePoleCount(Kind::Pi, 3, 0.0, 1.0) == 3);
    CHECK(referencePoleCount(Kind::Pi, 3, 1.0, 0.0) == 4);
    CHECK(referencePoleCount(Kind::T, 3, 1.0, 0.0) == 3);
    CHECK(referencePoleCount(Kind::T, 3, 0.0, 1.0) == 4);
}

TEST_CASE("the figures' errors come from hand numbers", "[ladders]") {
    std::cout << "ladders: figure arithmetic\n";

    // dewl says -2.264 %, the references -2.2417 %
    CHECK_THAT(dewl::verify::rempErrorPoints(-0.02264, 2.41154, 2.46684), WithinAbs(0.0223, 2e-4));
    CHECK_THAT(dewl::verify::rempErrorPoints(0.05, 1.05, 1.0), WithinAbs(0.0, 1e-12));
    CHECK_THAT(dewl::verify::rempErrorPoints(0.05, 1.06, 1.0), WithinAbs(1.0, 1e-9));
    CHECK_THROWS_AS(dewl::verify::rempErrorPoints(0.05, 0.0, 1.0), dewl::Error);
    CHECK_THROWS_AS(dewl::verify::rempErrorPoints(std::numeric_limits<double>::infinity(), 1.0, 1.0), dewl::Error);
    CHECK_THROWS_AS(dewl::verify::rempErrorPoints(std::nan(""), 1.0, 1.0), dewl::Error);
    CHECK_THROWS_AS(dewl::verify::timeErrorPercent(std::numeric_limits<double>::infinity(), 1.0), dewl::Error);
    CHECK_THAT(dewl::verify::timeErrorPercent(1.001, 1.0), WithinAbs(0.1, 1e-9));
    CHECK_THAT(dewl::verify::timeErrorPercent(0.999, 1.0), WithinAbs(0.1, 1e-9));
    CHECK_THROWS_AS(dewl::verify::timeErrorPercent(1.0, 0.0), dewl::Error);

    // Unequal errors give the worst in either order
    dewl::verify::NamedErrors first;
    first.add("small", 0.01);
    first.add("large", 0.05);
    CHECK(first.names[dewl::verify::worstIndex(first.errors)] == "large");
    dewl::verify::NamedErrors second;
    second.add("large", 0.05);
    second.add("small", 0.01);
    CHECK(second.names[dewl::verify::worstIndex(second.errors)] == "large");
    CHECK_THROWS_AS(second.add("unread", std::nan("")), dewl::Error);
}

TEST_CASE("a value just past each bound is a miss", "[ladders]") {
    std::cout << "ladders: bounds\n";
    dewl::verify::LadderLimits limits;
    for (double limit : {limits.rempPoints, limits.delayPercent, limits.linePercent, limits.coefficient}) {
        auto misses = dewl::verify::pastLimit({limit, limit * (1.0 + 1e-6), 0.5 * limit}, limit);
        REQUIRE(misses.size() == 1);
        CHECK(misses[0] == 1);
    }
    CHECK(limits.rempPoints == 0.2);
    CHECK(limits.delayPercent == 0.1);
    CHECK(limits.linePercent == 0.1);
    CHECK(limits.coefficient == 0.01);
}

TEST_CASE("pi3 and the line reach 50 % and 90 % at the paper's unloaded point", "[ladders]") {
    dewl::ladder::Ladder pi3(Kind::Pi, 3, 0.0, 0.0);
    double pi50 = dewl::ladder::ladderCrossing(pi3, 0.5);
    double pi90 = dewl::ladder::ladderCrossing(pi3, 0.9);
    double line50 = dewl::ladder::lineCrossing(0.0, 0.0, 0.5);
    double line90 = dewl::ladder::lineCrossing(0.0, 0.0, 0.9);
    std::cout << "ladders: pi3 " << pi50 << " and " << pi90 << " CR, the line " << line50 << " and " << line90
              << " CR\n";

    // Hold them to the five places they are given in
    CHECK_THAT(pi50, WithinAbs(0.37766, 1e-5));
    CHECK_THAT(pi90, WithinAbs(1.04536, 1e-5));
    CHECK_THAT(line50, WithinAbs(0.37875, 1e-5));
    CHECK_THAT(line90, WithinAbs(1.03111, 1e-5));
}

TEST_CASE("the cases are the table's ladders and the three-stage ones", "[ladders]") {
    std::cout << "ladders: case list\n";
    const auto& grid = dewl::ladder::paperGrid();
    auto cases = dewl::verify::ladderCases(grid, {0.10, 0.03});
    REQUIRE(cases.size() > 3);
    size_t tenth = 0;
    for (size_t i = 0; i + 3 < cases.size(); ++i) {
        const auto& entry = cases[i];
        INFO(entry.name());
        CHECK(entry.failure.empty());
        CHECK(entry.stages >= 1);
        double tol = entry.origin == "10 %" ? 0.10 : 0.03;
        if (entry.origin == "10 %") ++tenth;
        auto choice = dewl::ladder::chooseEntry(entry.rt, entry.ct, tol);
        CHECK(!choice.candidate.lumped);
        CHECK(choice.candidate.kind == entry.kind);
        CHECK(choice.candidate.stages == entry.stages);
    }
    std::cout << "  " << cases.size() << " cases, " << tenth << " at 10 %\n";
    CHECK(cases[cases.size() - 3].name() == "L3 at rt 0 ct 0 (fixed)");
    CHECK(cases[cases.size() - 2].name() == "pi3 at rt 0 ct 0 (fixed)");
    CHECK(cases[cases.size() - 1].name() == "T3 at rt 0 ct 0 (fixed)");

    // Every lumped entry is left out
    size_t ladders = 0;
    for (double tol : {0.10, 0.03})
        for (double rt : grid)
            for (double ct : grid) ladders += dewl::ladder::chooseEntry(rt, ct, tol).candidate.lumped ? 0 : 1;
    CHECK(cases.size() == ladders + 3);

    // A choice that throws is kept with its error
    auto none = dewl::verify::ladderCases({0.0}, {1e-12});
    REQUIRE(none.size() == 4);
    CHECK(!none[0].failure.empty());
    CHECK(none[0].name().rfind("no ladder at rt 0 ct 0", 0) == 0);
}

TEST_CASE("the ladders bench runs ngspice on a small grid", "[ladders][ngspice]") {
    dewl::verify::LaddersOptions options;
    std::string name = "dewl-test-ladders-" + std::to_string(::getpid());
    options.folder = (std::filesystem::temp_directory_path() / name).string();
    options.grid = {0.0, 1.0};
    std::cout << "ladders: bench on a 2 by 2 grid in " << options.folder << "\n";
    CHECK(dewl::verify::runLaddersBench(options) == 0);

    // A bound that is not positive is refused
    options.limits.delayPercent = 0.0;
    CHECK_THROWS_AS(dewl::verify::runLaddersBench(options), dewl::Error);
    std::filesystem::remove_all(options.folder);
}

TEST_CASE("the paper's own ladder entries join the cases, and its lumped entries do not", "[ladders]") {
    std::cout << "ladders: the paper's entries as cases\n";
    auto paper = dewl::ladder::readPaperTables("tests/fixtures/paper_table1.txt");
    auto cases = dewl::verify::ladderCases(dewl::ladder::paperGrid(), {}, paper);
    size_t fromPaper = 0;
    bool pi2 = false;
    for (const auto& entry : cases) {
        if (entry.origin.rfind("paper", 0) != 0) continue;
        ++fromPaper;
        if (entry.origin == "paper a" && entry.rt == 0.0 && entry.ct == 0.0)
            pi2 = entry.kind == dewl::ladder::Kind::Pi && entry.stages == 2;
    }
    CHECK(pi2);
    CHECK(fromPaper > 100);
    CHECK(fromPaper < 2 * 144);
    CHECK(cases.size() == fromPaper + 3);
}
