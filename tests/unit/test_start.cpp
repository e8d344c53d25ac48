// Starts short of the rail
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "shared.hpp"
#include "timing/models.hpp"
#include "timing/ring.hpp"
#include "timing/start.hpp"
#include "util/error.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using namespace dewl::timing;

namespace {

// The test line: 1 ohm and 0.2 fF per um, so 1000 um is R = 1 kohm, C = 200 fF and RC = 200 ps
const dewl::kit::WireRC testLayer{1.0, 0.2e-15};
const double pin = 10e-15;

// A linear inverter stage: a unit step at the input's 50 % crossing behind `resistance`, and a lumped start released
// at the input ramp's first slew threshold (half a slew early), held there by the other edge's `before` until the
// step. What is left of the start then decays with the load's own time constant, so p = exp(t_r / (R_before C))
// exp(-t / (R C)) at every crossing.
DriverTable linearStage(bool inputRising, double resistance, double before, double share = 0.3) {
    DriverTable table;
    table.cell = "inv";
    table.relatedPin = "A";
    table.pin = "Y";
    table.inputRising = inputRising;
    table.outputRising = !inputRising;
    table.slews = {5e-12, 300e-12, 800e-12, 3e-9};
    table.loads = {1e-15, 30e-15, 60e-15, 120e-15, 200e-15, 300e-15, 450e-15};
    table.resistance.assign(table.slews.size(), resistance);
    for (size_t i = 0; i < table.slews.size(); ++i) {
        table.sources.emplace_back();
        table.waveforms.emplace_back();
        for (double load : table.loads) {
            Waveform waveform;
            waveform.levels = dewl::model::waveformLevels();
            for (double level : waveform.levels) waveform.times.push_back(-resistance * load * std::log(1.0 - level));
            table.waveforms.back().push_back(waveform);
            table.sources.back().push_back(buildSource(waveform, resistance, load, "inv"));
        }
    }
    table.shapes = {0.5};
    table.shapedSlews = table.slews;
    table.shapedLoads = table.loads;
    table.shapedWaveforms = {table.waveforms};
    table.startShare = share;
    table.startSlews = table.slews;
    table.startLoads = table.loads;
    for (size_t i = 0; i < table.slews.size(); ++i) {
        double release = -0.5 * table.slews[i];
        table.startReleases.push_back(release);
        table.persistence.emplace_back();
        for (size_t j = 0; j < table.loads.size(); ++j) {
            double load = table.loads[j];
            table.persistence.back().emplace_back();
            for (double t : table.waveforms[i][j].times)
                table.persistence.back().back().push_back(std::exp(release / (before * load) - t / (resistance * load)));
        }
    }
    return table;
}

dewl::model::ReceiverTable flatReceiver(double capacitance) {
    return dewl::test::rampReceiver({5e-12, 5e-9}, {0.5e-15, 1e-12}, {{capacitance, capacitance}, {capacitance, capacitance}},
                                    {{capacitance, capacitance}, {capacitance, capacitance}});
}

// R_T 2 kohm on a rising output and 1 kohm on a falling one, and one pin capacitance for both edges
Models stageModels(double share = 0.3) {
    Models models;
    models.setCorner("tt", 1.8);
    models.setThresholds({0.5, 0.2, 0.8}, {0.5, 0.2, 0.8});
    models.addDriver(linearStage(true, 1e3, 2e3, share));
    models.addDriver(linearStage(false, 2e3, 1e3, share));
    auto input = dewl::test::inputPin(pin, pin, flatReceiver(pin), flatReceiver(pin));
    dewl::views::LibertyPin output;
    output.direction = "output";
    output.maxCapacitance = 1e-12;
    models.setPins({{"inv", {{"A", input}, {"Y", output}}}});
    models.setLayer("met1", testLayer);
    return models;
}

// A second simulation of a ring of these stages: each wire a ladder of pi sections with the next pin at its far
// end, driven through the stage's R_T by a unit step when its input crosses 50 %, stepped by backward Euler. Gives
// the period of the last whole cycle and each stage's delays in it, by the far end's edge.
struct LadderRing {
    double period = 0.0;
    std::vector<double> delay[2];   // [0] far end rising, [1] falling
    std::vector<double> start[2];   // far end's share of the swing short of the rail at the input's first threshold
};

LadderRing simulateRing(const std::vector<double>& lengthsUm, int sections, double step, double stop) {
    size_t count = lengthsUm.size();
    struct Stage {
        std::vector<double> v;         // node voltages, near end first, shares of the swing
        std::vector<double> c;         // node capacitance
        double r = 0.0;                // section resistance
        bool high = false;             // the source's level
        std::vector<double> crossings[2];  // far end's 50 % crossings, [0] rising
        std::vector<double> lows[2];       // far end when the stage's input crossed its first threshold
    };
    std::vector<Stage> stages(count);
    for (size_t k = 0; k < count; ++k) {
        Stage& stage = stages[k];
        double wireC = testLayer.faradPerUm * lengthsUm[k];
        stage.r = testLayer.ohmPerUm * lengthsUm[k] / sections;
        stage.c.assign(sections + 1, wireC / sections);
        stage.c.front() *= 0.5;
        stage.c.back() = 0.5 * wireC / sections + pin;
        stage.high = k % 2 == 0;
        stage.v.assign(sections + 1, stage.high ? 1.0 : 0.0);
    }

    // Start stage 1 against its input, so that the ring oscillates
    stages[0].high = !stages[0].high;
    std::vector<double> previousFar(count);
    for (size_t k = 0; k < count; ++k) previousFar[k] = stages[k].v.back();
    std::vector<double> a(sections + 1), b(sections + 1), cc(sections + 1), d(sections + 1);
    for (double t = step; t <= stop; t += step) {
        for (size_t k = 0; k < count; ++k) {
            Stage& stage = stages[k];
            double driver = stage.high ? 2e3 : 1e3;
            double source = stage.high ? 1.0 : 0.0;

            // Solve (C / h + G) v' = C v / h + b, a tridiagonal system
            int n = sections + 1;
            for (int i = 0; i < n; ++i) {
                double g = (i > 0 ? 1.0 / stage.r : 0.0) + (i + 1 < n ? 1.0 / stage.r : 0.0);
                if (i == 0) g += 1.0 / driver;
                a[i] = i > 0 ? -1.0 / stage.r : 0.0;
                cc[i] = i + 1 < n ? -1.0 / stage.r : 0.0;
                b[i] = stage.c[i] / step + g;
                d[i] = stage.c[i] / step * stage.v[i] + (i == 0 ? source / driver : 0.0);
            }
            for (int i = 1; i < n; ++i) {
                double m = a[i] / b[i - 1];
                b[i] -= m * cc[i - 1];
                d[i] -= m * d[i - 1];
            }
            stage.v[n - 1] = d[n - 1] / b[n - 1];
            for (int i = n - 2; i >= 0; --i) stage.v[i] = (d[i] - cc[i] * stage.v[i + 1]) / b[i];
        }

        // Switch each stage whose input crossed 50 %, and note the far end at its input's first threshold
        for (size_t k = 0; k < count; ++k) {
            Stage& stage = stages[k];
            const Stage& input = stages[(k + count - 1) % count];
            double now = input.v.back();
            double was = previousFar[(k + count - 1) % count];
            for (double level : {0.2, 0.8}) {
                bool firstRise = level == 0.2 && was < level && now >= level;
                bool firstFall = level == 0.8 && was > level && now <= level;
                if (firstRise) stage.lows[1].push_back(1.0 - stage.v.back());
                if (firstFall) stage.lows[0].push_back(stage.v.back());
            }
            if (was < 0.5 && now >= 0.5) stage.high = false;
            if (was > 0.5 && now <= 0.5) stage.high = true;
        }
        for (size_t k = 0; k < count; ++k) {
            Stage& stage = stages[k];
            double now = stage.v.back();
            double was = previousFar[k];
            if ((was - 0.5) * (now - 0.5) < 0.0) {
                double crossing = t - step * (now - 0.5) / (now - was);
                stage.crossings[now > was ? 0 : 1].push_back(crossing);
            }
            previousFar[k] = now;
        }
    }

    // Take the last cycle of stage 1's input, the far end of the last stage, rising
    LadderRing result;
    const std::vector<double>& rises = stages[count - 1].crossings[0];
    REQUIRE(rises.size() > 4);
    double end = rises.back();
    double begin = rises[rises.size() - 2];
    result.period = end - begin;
    for (size_t k = 0; k < count; ++k) {
        const Stage& input = stages[(k + count - 1) % count];
        const Stage& stage = stages[k];
        for (int edge : {0, 1}) {
            // The stage's far end of this edge follows its input's opposite edge
            double delay = 0.0;
            const std::vector<double>& ins = input.crossings[1 - edge];
            for (double at : stage.crossings[edge]) {
                if (at < begin) continue;
                double from = -1.0;
                for (double candidate : ins)
                    if (candidate < at) from = candidate;
                delay = at - from;
                break;
            }
            result.delay[edge].push_back(delay);
            result.start[edge].push_back(stage.lows[edge].empty() ? 0.0 : stage.lows[edge].back());
        }
    }
    return result;
}

RingSpec ringOf(const std::vector<double>& lengthsUm) {
    RingSpec ring;
    for (double length : lengthsUm) ring.stages.push_back({"inv", "A", "met1", length});
    return ring;
}

}  // namespace

TEST_CASE("persistence is bilinear between start points whose corners all differ", "[start]") {
    std::cout << "start: persistence off the grid in both axes and in the last interval\n";
    DriverTable table = linearStage(true, 1e3, 2e3);
    table.startSlews = {5e-12, 1e-9, 3e-9};
    table.startLoads = {1e-15, 100e-15, 450e-15};
    table.startReleases = {-2.5e-12, -0.5e-9, -1.5e-9};
    table.persistence.assign(3, std::vector<std::vector<double>>(3));
    size_t levels = dewl::model::waveformLevels().size();
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j)
            for (size_t l = 0; l < levels; ++l)
                table.persistence[i][j].push_back(1.0 - 0.1 * i - 0.03 * j * j - 0.001 * l - 0.002 * i * j);
    dewl::model::checkTable(table, "test");

    // Last interval of both axes, a quarter and three quarters in
    double slew = 1e-9 + 0.25 * 2e-9;
    double load = 100e-15 + 0.75 * 350e-15;
    std::vector<double> p = interpolatePersistence(table, slew, load);
    REQUIRE(p.size() == levels);
    for (size_t l : {size_t(0), levels / 2, levels - 1}) {
        auto at = [&](size_t i, size_t j) { return table.persistence[i][j][l]; };
        double expected = 0.75 * 0.25 * at(1, 1) + 0.75 * 0.75 * at(1, 2) + 0.25 * 0.25 * at(2, 1) +
                          0.25 * 0.75 * at(2, 2);
        CHECK_THAT(p[l], WithinAbs(expected, 1e-12));
    }

    // First interval of both axes
    p = interpolatePersistence(table, 5e-12 + 0.5 * (1e-9 - 5e-12), 1e-15 + 0.2 * 99e-15);
    double expected = 0.5 * 0.8 * table.persistence[0][0][3] + 0.5 * 0.2 * table.persistence[0][1][3] +
                      0.5 * 0.8 * table.persistence[1][0][3] + 0.5 * 0.2 * table.persistence[1][1][3];
    CHECK_THAT(p[3], WithinAbs(expected, 1e-12));

    // Release times, linear in slew
    CHECK_THAT(startRelease(table, 2e-9), WithinAbs(-1.0e-9, 1e-18));
    CHECK_THAT(startRelease(table, 3e-9), WithinAbs(-1.5e-9, 1e-18));

    INFO("off either axis, or a table without starts, fails");
    CHECK_THROWS_AS(interpolatePersistence(table, 3.1e-9, load), dewl::Error);
    CHECK_THROWS_AS(interpolatePersistence(table, slew, 460e-15), dewl::Error);
    CHECK_THROWS_AS(startRelease(table, 4e-12), dewl::Error);
    DriverTable rail = table;
    rail.startShare = 0.0;
    rail.startSlews.clear();
    rail.startLoads.clear();
    rail.startReleases.clear();
    rail.persistence.clear();
    dewl::model::checkTable(rail, "test");
    CHECK_THROWS_WITH(interpolatePersistence(rail, slew, load), ContainsSubstring("characterise the cell again"));
}

TEST_CASE("a garbled start table fails its check", "[start]") {
    std::cout << "start: refusing garbled start tables\n";
    DriverTable good = linearStage(false, 2e3, 1e3);
    CHECK_NOTHROW(dewl::model::checkTable(good, "test"));
    auto refused = [&](const std::function<void(DriverTable&)>& change, const std::string& reason) {
        DriverTable table = good;
        change(table);
        CHECK_THROWS_WITH(dewl::model::checkTable(table, "test"), ContainsSubstring(reason));
    };
    refused([](DriverTable& t) { t.startShare = 0.5; }, "half the swing");
    refused([](DriverTable& t) { t.startShare = 0.0; }, "without its share");
    refused([](DriverTable& t) { t.persistence[1][2].pop_back(); }, "every kept level");
    refused([](DriverTable& t) { t.persistence.pop_back(); }, "slew axis");
    refused([](DriverTable& t) { t.persistence[0].pop_back(); }, "load axis");
    refused([](DriverTable& t) { t.startReleases[2] = 1e-12; }, "before the input");
    refused([](DriverTable& t) { t.startReleases.pop_back(); }, "release time per slew");
    refused([](DriverTable& t) { t.persistence[0][0][4] = std::nan(""); }, "more than the swing");
    refused([](DriverTable& t) { t.persistence[0][0][4] = -1.0 / 0.3 - 1e-6; }, "more than the swing");
    DriverTable edge = good;
    edge.persistence[0][0][4] = 1.0 / 0.3 - 1e-6;
    CHECK_NOTHROW(dewl::model::checkTable(edge, "test"));
    refused([](DriverTable& t) { t.startLoads.back() = 400e-15; }, "span the table");
}

TEST_CASE("the start's source gives a lumped load what is left of its deficit", "[start]") {
    // A rail waveform 1 - exp(-t / 100 ps) and p = exp(-(t - t_r) / 250 ps) behind R_T C = 100 ps: p + tau dp/dt is
    // (1 - 100 / 250) p = 0.6 p, worked out by hand
    std::cout << "start: the start's source against p + tau dp/dt by hand\n";
    Waveform rail;
    rail.levels = dewl::model::waveformLevels();
    for (double level : rail.levels) rail.times.push_back(-100e-12 * std::log(1.0 - level));
    double release = -40e-12;
    std::vector<double> p;
    for (double t : rail.times) p.push_back(std::exp(-(t - release) / 250e-12));
    Source source = startSource(rail, p, release, 100e-12);
    CHECK(sourceValue(source, release - 1e-12) == 0.0);
    CHECK_THAT(sourceValue(source, release), WithinRel(0.6, 0.02));
    for (size_t k = 2; k + 2 < rail.times.size(); ++k)
        CHECK_THAT(sourceValue(source, rail.times[k]), WithinRel(0.6 * p[k], 0.02));
    CHECK(sourceValue(source, 1e-6) == 0.0);

    INFO("a persistence list of the wrong length or a bad time constant fails");
    p.pop_back();
    CHECK_THROWS_AS(startSource(rail, p, release, 100e-12), dewl::Error);
    p.push_back(0.0);
    CHECK_THROWS_AS(startSource(rail, p, release, 0.0), dewl::Error);
}

TEST_CASE("a net's start short of the rail is held to the characterised start", "[start]") {
    Models models = stageModels(0.15);
    NetSpec spec;
    spec.name = "start";
    spec.driver = "inv";
    spec.relatedPin = "A";
    spec.layer = "met1";
    spec.lengthUm = 1000.0;
    spec.loads = {{"inv", "A", 1}};
    spec.inputSlew = 300e-12;
    spec.inputRising = true;
    NetResult rail = timeNet(models, spec);
    spec.startTime = -150e-12;

    std::cout << "start: deficits just inside and just past 15 % of the swing\n";
    for (double sign : {1.0, -1.0}) {
        spec.startFar = sign * 0.1499;
        spec.startNear = sign * 0.1;
        CHECK_NOTHROW(timeNet(models, spec));
        spec.startFar = sign * 0.1501;
        CHECK_THROWS_WITH(timeNet(models, spec), ContainsSubstring("past the characterised start"));
    }

    INFO("a start moves the crossings earlier, a millionth of the swing moves nothing, a start needs its time");
    spec.startFar = 0.1;
    spec.startNear = 0.1;
    NetResult started = timeNet(models, spec);
    CHECK(started.edge.delay < rail.edge.delay);
    CHECK_THAT(started.edge.railDelay, WithinRel(rail.edge.delay, 1e-12));
    spec.startFar = 0.9e-6;
    spec.startNear = 0.0;
    CHECK(timeNet(models, spec).edge.delay == rail.edge.delay);
    spec.startFar = 0.1;
    spec.startTime = 0.0;
    CHECK_THROWS_WITH(timeNet(models, spec), ContainsSubstring("needs its release time"));
}

TEST_CASE("an unsettled ring of linear stages matches a ladder simulation of the whole ring", "[start][ring]") {
    // Five stages of 800 to 1200 um: R_T 2 kohm rising and 1 kohm falling, 10 fF pins. No stage settles before its
    // next edge, so a missing remainder reads each stage slow and a doubled one fast.
    std::vector<double> lengths = {1000.0, 800.0, 1200.0, 900.0, 1000.0};
    LadderRing ladder = simulateRing(lengths, 60, 0.1e-12, 30e-9);
    RingResult ring = timeRing(stageModels(), ringOf(lengths));
    double railPeriod = 0.0;
    for (const NetResult& stage : ring.results) railPeriod += stage.edge.railDelay;
    std::printf("start: ladder period %.2f ps, dewl %.2f ps (%+.3f %%), from the rail %.2f ps (%+.3f %%)\n",
                ladder.period * 1e12, ring.period * 1e12, 100.0 * (ring.period / ladder.period - 1.0),
                railPeriod * 1e12, 100.0 * (railPeriod / ladder.period - 1.0));
    for (size_t k = 0; k < lengths.size(); ++k)
        for (int edge : {0, 1}) {
            const EdgeResult& result = ring.farEnd(k, edge == 0).edge;
            std::printf("start: stage %zu far end %s: start %.4f (ladder %.4f), delay %.2f ps (ladder %.2f ps, "
                        "from the rail %.2f ps)\n",
                        k + 1, edge == 0 ? "rise" : "fall", result.startFar, ladder.start[edge][k],
                        result.delay * 1e12, ladder.delay[edge][k] * 1e12, result.railDelay * 1e12);
        }

    // A start past the characterised share is refused by stage
    std::cout << "start: the same ring on tables characterised to a 5 % start\n";
    try {
        timeRing(stageModels(0.05), ringOf(lengths));
        FAIL("a start past the characterised share was taken");
    } catch (const dewl::Error& error) {
        std::cout << "start: refused: " << error.what() << "\n";
        CHECK_THAT(std::string(error.what()), ContainsSubstring("past the characterised start of 5"));
    }

    // The remainder moves the period by far more than the bound, and dewl's is the ladder's
    CHECK(std::fabs(railPeriod / ladder.period - 1.0) > 0.03);
    CHECK_THAT(ring.period, WithinRel(ladder.period, 0.005));
    for (size_t k = 0; k < lengths.size(); ++k)
        for (int edge : {0, 1}) CHECK_THAT(ring.farEnd(k, edge == 0).edge.delay, WithinRel(ladder.delay[edge][k], 0.01));
}
