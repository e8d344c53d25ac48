// Ladder choice and t0.9 fit tests
#include <cmath>
#include <iostream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "ladder/choice.hpp"
#include "line/line.hpp"
#include "util/error.hpp"
#include "views/spice_ladder.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
namespace lad = dewl::ladder;

TEST_CASE("a tolerance just past a candidate's REMP names it, and one just short does not", "[ladder]") {
    std::cout << "ladder choice: tolerance at a candidate's REMP\n";
    double pi3 = std::fabs(lad::signedRemp(lad::parseCandidate("pi3"), 0.0, 0.0));
    CHECK(lad::chooseLadder(0.0, 0.0, pi3 * (1 + 1e-9)).candidate.name() == "pi3");
    CHECK(lad::chooseLadder(0.0, 0.0, pi3 * (1 - 1e-9)).candidate.name() != "pi3");

    // The paper's three-stage claims at rt = ct = 0
    double l3 = lad::signedRemp(lad::parseCandidate("L3"), 0.0, 0.0);
    CHECK(l3 < -0.25);
    CHECK(l3 > -0.32);
    CHECK_THAT(pi3, WithinAbs(0.0226, 0.0005));
    CHECK_THAT(std::fabs(lad::signedRemp(lad::parseCandidate("T3"), 0.0, 0.0)), WithinAbs(0.0226, 0.001));
    std::cout << "  L3 " << 100 * l3 << " %, pi3 " << -100 * pi3 << " %\n";
}

TEST_CASE("ladders are tried one stage up, L then pi then T, and never a lumped entry", "[ladder]") {
    std::cout << "ladder choice: order of the ladders\n";
    CHECK(lad::chooseLadder(100.0, 0.0, 0.03).candidate.name() == "L1");
    CHECK(lad::chooseLadder(0.1, 0.0, 0.03).candidate.name() == "pi2");
    CHECK(lad::chooseLadder(0.0, 0.0, 0.03).candidate.name() == "pi3");
    CHECK(lad::chooseEntry(100.0, 0.0, 0.03).candidate.name() == "C");

    // Where pi and T both qualify pi is named, and where only T does, T
    for (double rt : lad::paperGrid())
        for (double ct : lad::paperGrid()) {
            lad::Choice choice = lad::chooseLadder(rt, ct, 0.03);
            INFO("rt " << rt << ", ct " << ct << ": " << choice.candidate.name());
            CHECK(!choice.candidate.lumped);
            CHECK(std::fabs(choice.remp) <= 0.03);
            int stages = choice.candidate.stages;
            for (int earlier = 1; earlier < stages; ++earlier)
                for (const char* kind : {"L", "pi", "T"})
                    CHECK(std::fabs(lad::signedRemp(lad::parseCandidate(kind + std::to_string(earlier)), rt, ct)) > 0.03);
            if (choice.candidate.kind == lad::Kind::T)
                CHECK(std::fabs(lad::signedRemp(lad::parseCandidate("pi" + std::to_string(stages)), rt, ct)) > 0.03);
        }
}

TEST_CASE("the four candidates R, C, N and L1 give four REMPs at R_T = 5, C_T = 1", "[ladder]") {
    std::cout << "ladder choice: lumped entries by their own poles\n";
    double exact = dewl::line::smallestPole(5.0, 1.0).sigma;
    CHECK_THAT(lad::candidatePole(lad::parseCandidate("R"), 5.0, 1.0), WithinRel(1.0 / 6.0, 1e-12));
    CHECK_THAT(lad::candidatePole(lad::parseCandidate("C"), 5.0, 1.0), WithinRel(1.0 / 10.0, 1e-12));
    CHECK_THAT(lad::candidatePole(lad::parseCandidate("N"), 5.0, 1.0), WithinRel(1.0 / 5.0, 1e-12));
    CHECK_THAT(lad::candidatePole(lad::parseCandidate("L1"), 5.0, 1.0), WithinRel(1.0 / 12.0, 1e-9));
    double r = lad::signedRemp(lad::parseCandidate("R"), 5.0, 1.0);
    double c = lad::signedRemp(lad::parseCandidate("C"), 5.0, 1.0);
    double n = lad::signedRemp(lad::parseCandidate("N"), 5.0, 1.0);
    double l1 = lad::signedRemp(lad::parseCandidate("L1"), 5.0, 1.0);
    CHECK_THAT(c, WithinRel(0.1 / exact - 1.0, 1e-12));
    CHECK(r != c);
    CHECK(r != n);
    CHECK(c != n);
    CHECK(l1 != c);
    CHECK(l1 != r);
    std::cout << "  R " << 100 * r << " %, C " << 100 * c << " %, N " << 100 * n << " %, L1 " << 100 * l1 << " %\n";

    // A lumped entry left without resistance or capacitance has no pole
    CHECK(std::isinf(lad::candidatePole(lad::parseCandidate("N"), 0.0, 1.0)));
    CHECK(std::isinf(lad::candidatePole(lad::parseCandidate("R"), 3.0, 0.0)));
    CHECK(std::isinf(lad::candidatePole(lad::parseCandidate("C"), 0.0, 3.0)));
}

TEST_CASE("of R and C within the tolerance the smaller REMP is taken, in either order", "[ladder]") {
    std::cout << "ladder choice: R against C\n";

    // Large rt and ct, where both lumped entries lie close: find a point where each one wins
    bool resistiveWins = false, capacitiveWins = false;
    for (double rt : {20.0, 50.0, 100.0})
        for (double ct : {20.0, 50.0, 100.0}) {
            double r = lad::signedRemp(lad::parseCandidate("R"), rt, ct);
            double c = lad::signedRemp(lad::parseCandidate("C"), rt, ct);
            double n = lad::signedRemp(lad::parseCandidate("N"), rt, ct);
            double tol = std::max(std::fabs(r), std::fabs(c)) * 1.0001;
            if (std::fabs(n) <= tol) continue;
            std::string name = lad::chooseEntry(rt, ct, tol).candidate.name();
            CHECK(name == (std::fabs(r) <= std::fabs(c) ? "R" : "C"));
            (name == "R" ? resistiveWins : capacitiveWins) = true;
        }
    CHECK(resistiveWins);
    CHECK(capacitiveWins);
}

TEST_CASE("a tolerance no ladder meets fails naming the best REMP", "[ladder]") {
    std::cout << "ladder choice: no ladder within the tolerance\n";
    CHECK_THROWS_WITH(lad::chooseLadder(0.0, 0.0, 1e-6), ContainsSubstring("20 stages") && ContainsSubstring("best"));
    CHECK_THROWS_AS(lad::chooseLadder(0.0, 0.0, 0.0), dewl::Error);
    CHECK_THROWS_AS(lad::chooseLadder(0.0, 0.0, -0.03), dewl::Error);
    CHECK_THROWS_AS(lad::chooseLadder(-1.0, 0.0, 0.03), dewl::Error);
    for (const char* bad : {"P2", "pi", "L0", "X", "pi2x", "", "T-1"}) CHECK_THROWS_AS(lad::parseCandidate(bad), dewl::Error);
}

TEST_CASE("ladder step crossings match the line and the paper's example", "[ladder]") {
    std::cout << "ladder choice: step-response crossings\n";
    lad::Ladder pi3(lad::Kind::Pi, 3, 0.0, 0.0);
    CHECK_THAT(lad::ladderCrossing(pi3, 0.5), WithinAbs(0.37766, 2e-5));
    CHECK_THAT(lad::ladderCrossing(pi3, 0.9), WithinAbs(1.04536, 2e-5));
    CHECK_THAT(lad::lineCrossing(0.0, 0.0, 0.5), WithinAbs(0.37875, 2e-5));
    CHECK_THAT(lad::lineCrossing(0.0, 0.0, 0.9), WithinAbs(1.03111, 2e-5));

    // One L stage behind rt into ct is a single RC: t50 = (rt + 1)(1 + ct) ln 2
    lad::Ladder l1(lad::Kind::L, 1, 2.0, 0.5);
    CHECK_THAT(lad::ladderCrossing(l1, 0.5), WithinRel(3.0 * 1.5 * std::log(2.0), 1e-9));
    CHECK_THAT(lad::ladderCrossing(l1, 0.9), WithinRel(3.0 * 1.5 * std::log(10.0), 1e-9));
}

TEST_CASE("the SPICE subcircuit holds the line's R and C in the kind's sections", "[ladder]") {
    std::cout << "ladder choice: SPICE subcircuit\n";
    std::string pi = dewl::views::ladderSubckt(lad::Kind::Pi, 2, 1000.0, 100e-15, "dewl_pi2", "test");
    CHECK_THAT(pi, ContainsSubstring(".subckt dewl_pi2 near far"));
    CHECK_THAT(pi, ContainsSubstring("r1 near n1 500\n"));
    CHECK_THAT(pi, ContainsSubstring("c1a near 0 2.5e-14\n"));
    CHECK_THAT(pi, ContainsSubstring("c2b far 0 2.5e-14\n"));
    std::string t = dewl::views::ladderSubckt(lad::Kind::T, 1, 1000.0, 100e-15, "dewl_T1", "test");
    CHECK_THAT(t, ContainsSubstring("r1a near m1 500\n") && ContainsSubstring("c1 m1 0 1e-13\n") &&
                      ContainsSubstring("r1b m1 far 500\n"));
    std::string l = dewl::views::ladderSubckt(lad::Kind::L, 1, 1000.0, 100e-15, "dewl_L1", "test");
    CHECK_THAT(l, ContainsSubstring("r1 near far 1000\n") && ContainsSubstring("c1 far 0 1e-13\n"));
    CHECK_THROWS_AS(dewl::views::ladderSubckt(lad::Kind::L, 1, 0.0, 100e-15, "x", ""), dewl::Error);
}

TEST_CASE("the t0.9 fit recovers known coefficients and refuses a degenerate set", "[line]") {
    std::cout << "t0.9 fit: known coefficients\n";
    std::vector<dewl::line::T09Point> points;
    for (double rt : {0.0, 0.1, 0.5, 1.0})
        for (double ct : {0.0, 0.2, 1.0}) points.push_back({rt, ct, 1.1 + 2.3 * (rt + ct + rt * ct)});
    auto fitted = dewl::line::fitT09(points);
    CHECK_THAT(fitted.a, WithinRel(1.1, 1e-12));
    CHECK_THAT(fitted.b, WithinRel(2.3, 1e-12));
    CHECK_THAT(dewl::line::worstT09Error(points, fitted).error, WithinAbs(0.0, 1e-12));

    // The worst error is the largest in size, whichever point comes first
    std::vector<dewl::line::T09Point> two = {{0.0, 0.0, 1.0}, {1.0, 1.0, 9.0}};
    auto worst = dewl::line::worstT09Error(two, {1.02, 2.21});
    auto reversed = dewl::line::worstT09Error({two[1], two[0]}, {1.02, 2.21});
    CHECK(worst.point.rt == reversed.point.rt);
    CHECK_THAT(worst.error, WithinRel((1.02 + 2.21 * 3.0) / 9.0 - 1.0, 1e-12));
    CHECK(worst.point.rt == 1.0);

    CHECK_THROWS_AS(dewl::line::fitT09({{0.0, 0.0, 1.0}, {0.0, 0.0, 1.1}}), dewl::Error);
    CHECK_THROWS_AS(dewl::line::fitT09({{0.0, 0.0, 1.0}, {1.0, 0.0, 0.0}}), dewl::Error);
    CHECK_THROWS_AS(dewl::line::worstT09Error({}, {1.02, 2.21}), dewl::Error);
}
