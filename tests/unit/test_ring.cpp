// Ring timing
#include <cmath>
#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "shared.hpp"
#include "timing/ring.hpp"
#include "util/error.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using namespace dewl::timing;

namespace {

const double pi = 3.14159265358979323846;

// The test line: 1 ohm and 0.2 fF per um, so 1000 um is R = 1 kohm, C = 200 fF and RC = 200 ps
const dewl::kit::WireRC testLayer{1.0, 0.2e-15};

// Pin capacitance of every test cell's input A, rising and falling, and its receiver tables alike
const double pinRise = 10e-15;
const double pinFall = 12e-15;

// A linear stage: a unit step at the input's 50 % time behind R_T, whatever the input slew or shape, or with
// `followsInput` a ramp half as long as the input's, 20 ps late, so that each stage's slew depends on the one before.
// Its start grid is exact: a start released half an input slew early is held by the other edge's `before` until the
// source moves, then decays through the stage's own resistance, p = exp(-(t_s - t_r) / (R_before C)) exp(-(t - t_s)
// / (R C)) at every crossing t past the source's start t_s.
DriverTable stepTable(const std::string& cell, bool inputRising, bool outputRising, double resistance, double before,
                      bool followsInput = false, double tableResistance = 0.0) {
    DriverTable table;
    table.cell = cell;
    table.relatedPin = "A";
    table.pin = "Y";
    table.inputRising = inputRising;
    table.outputRising = outputRising;
    table.slews = {5e-12, 500e-12, 3e-9};
    table.loads = {1e-15, 50e-15, 100e-15, 200e-15, 400e-15};
    table.resistance.assign(table.slews.size(), tableResistance > 0.0 ? tableResistance : resistance);
    for (size_t i = 0; i < table.slews.size(); ++i) {
        table.sources.emplace_back();
        table.waveforms.emplace_back();
        for (double load : table.loads) {
            double tau = resistance * load;
            Waveform waveform;
            waveform.levels = dewl::model::waveformLevels();
            for (double level : waveform.levels) waveform.times.push_back(-tau * std::log(1.0 - level));
            if (followsInput) waveform = dewl::test::linearCell(0.5 * table.slews[i], resistance, load);
            table.waveforms.back().push_back(waveform);
            table.sources.back().push_back(buildSource(waveform, table.resistance[i], load, cell));
        }
    }
    table.shapes = {0.5};
    table.shapedSlews = table.slews;
    table.shapedLoads = table.loads;
    table.shapedWaveforms = {table.waveforms};

    // Add the start grid on the table's own axes
    table.startShare = 0.3;
    table.startSlews = table.slews;
    table.startLoads = table.loads;
    for (size_t i = 0; i < table.slews.size(); ++i) {
        double release = -0.5 * table.slews[i];
        double moves = followsInput ? 20e-12 - 0.5 * (0.5 * table.slews[i] / 0.6) : 0.0;
        table.startReleases.push_back(release);
        table.persistence.emplace_back();
        for (size_t j = 0; j < table.loads.size(); ++j) {
            double load = table.loads[j];
            double held = std::exp(-(moves - release) / (before * load));
            table.persistence.back().emplace_back();
            for (double t : table.waveforms[i][j].times)
                table.persistence.back().back().push_back(held * std::exp(-(t - moves) / (resistance * load)));
        }
    }
    return table;
}

dewl::model::ReceiverTable flatReceiver(double capacitance) {
    return dewl::test::rampReceiver({5e-12, 3e-9}, {0.5e-15, 1e-12}, {{capacitance, capacitance}, {capacitance, capacitance}},
                                    {{capacitance, capacitance}, {capacitance, capacitance}});
}

// Linear cells of input A and output Y: "inv" inverts with R_T 2 kohm rising and 1 kohm falling, "buf" does not
// and has 1.5 and 0.8 kohm, "same" gives a rising output on both input edges, "half" has a rising input's model
// only, "slow" is "inv" following its input's ramp, and "lazy" is "inv" with an R_T twice its waveforms' own. A start
// is held through the other edge's waveform resistance, which is lazy's own and not its R_T, because a held start is
// measured on the cell's lumped output. `starts` false drops every start grid.
Models linearModels(double maxCapacitance = 1e-12, bool starts = true) {
    std::vector<DriverTable> tables = {
        stepTable("inv", true, false, 1e3, 2e3),
        stepTable("inv", false, true, 2e3, 1e3),
        stepTable("buf", true, true, 1.5e3, 0.8e3),
        stepTable("buf", false, false, 0.8e3, 1.5e3),
        stepTable("same", true, true, 1e3, 1e3),
        stepTable("same", false, true, 1e3, 1e3),
        stepTable("half", true, false, 1e3, 1e3),
        stepTable("slow", true, false, 1e3, 2e3, true),
        stepTable("slow", false, true, 2e3, 1e3, true),
        stepTable("lazy", true, false, 1e3, 2e3, false, 2e3),
        stepTable("lazy", false, true, 2e3, 1e3, false, 4e3),
    };
    Models models;
    models.setCorner("tt", 1.8);
    models.setThresholds({0.5, 0.2, 0.8}, {0.5, 0.2, 0.8});
    for (DriverTable& table : tables) {
        if (!starts) {
            table.startShare = 0.0;
            table.startSlews.clear();
            table.startLoads.clear();
            table.startReleases.clear();
            table.persistence.clear();
        }
        models.addDriver(table);
    }
    auto input = dewl::test::inputPin(pinRise, pinFall, flatReceiver(pinRise), flatReceiver(pinFall));
    dewl::views::LibertyPin output;
    output.direction = "output";
    output.maxCapacitance = maxCapacitance;
    std::map<std::string, std::map<std::string, dewl::views::LibertyPin>> pins;
    for (const char* cell : {"inv", "buf", "same", "half", "slow", "lazy"}) pins[cell] = {{"A", input}, {"Y", output}};
    models.setPins(pins);
    models.setLayer("met1", testLayer);
    return models;
}

RingSpec ringOf(const std::vector<std::string>& cells, double lengthUm = 1000.0) {
    RingSpec ring;
    for (const std::string& cell : cells) ring.stages.push_back({cell, "A", "met1", lengthUm});
    return ring;
}

// Equation (1) worked out apart from dewl's line code: D(x) = (1 - rt ct x^2) cos x - (rt + ct) x sin x
double denominator(double x, double rt, double ct) {
    return (1.0 - rt * ct * x * x) * std::cos(x) - (rt + ct) * x * std::sin(x);
}

double denominatorSlope(double x, double rt, double ct) {
    return -2.0 * rt * ct * x * std::cos(x) - (1.0 - rt * ct * x * x) * std::sin(x) - (rt + ct) * std::sin(x) -
           (rt + ct) * x * std::cos(x);
}

// Equation (2): the far end's step response 1 + sum of C_k exp(-x_k^2 t), C_k = 2 / (x_k D'(x_k)), with one root in
// each branch ((k - 1/2) pi, (k + 1/2) pi], and the time it reaches `level` in units of RC by bisection
double stepTime(double rt, double ct, double level) {
    std::vector<double> roots;
    std::vector<double> residues;
    for (int k = 0; k < 400; ++k) {
        double low = k == 0 ? 1e-12 : (k - 0.5) * pi + 1e-12;
        double high = (k + 0.5) * pi;
        for (int i = 0; i < 200; ++i) {
            double middle = 0.5 * (low + high);
            (denominator(low, rt, ct) * denominator(middle, rt, ct) <= 0.0 ? high : low) = middle;
        }
        double x = 0.5 * (low + high);
        roots.push_back(x);
        residues.push_back(2.0 / (x * denominatorSlope(x, rt, ct)));
    }
    auto response = [&](double t) {
        double sum = 1.0;
        for (size_t k = 0; k < roots.size(); ++k) sum += residues[k] * std::exp(-roots[k] * roots[k] * t);
        return sum;
    };
    double low = 1e-6, high = 50.0;
    for (int i = 0; i < 200; ++i) {
        double middle = 0.5 * (low + high);
        (response(middle) >= level ? high : low) = middle;
    }
    return 0.5 * (low + high);
}

double halfTime(double rt, double ct) { return stepTime(rt, ct, 0.5); }

std::string refusal(const Models& models, const RingSpec& ring, const RingLimits& limits = RingLimits{}) {
    try {
        timeRing(models, ring, limits);
    } catch (const dewl::Error& error) {
        std::cout << "ring: refused: " << error.what() << "\n";
        return error.what();
    }
    return "no error";
}

// Print every stage's start and delays, check the period sums the delays from those starts, and give the period
// from the rail
double railPeriod(const RingResult& ring, const std::string& what) {
    double rail = 0.0;
    double started = 0.0;
    for (size_t k = 0; k < ring.stageCount(); ++k)
        for (bool rising : {true, false}) {
            const EdgeResult& edge = ring.farEnd(k, rising).edge;
            std::printf("ring: %s stage %zu far end %s starts %.4f short (near end %.4f), delay %.3f ps, from the "
                        "rail %.3f ps\n",
                        what.c_str(), k + 1, rising ? "rise" : "fall", edge.startFar, edge.startNear,
                        edge.delay * 1e12, edge.railDelay * 1e12);
            rail += edge.railDelay;
            started += edge.delay;
        }
    std::printf("ring: %s period %.3f ps, from the rail %.3f ps, in %d passes\n", what.c_str(), ring.period * 1e12,
                rail * 1e12, ring.iterations);
    CHECK_THAT(ring.period, WithinRel(started, 1e-12));
    return rail;
}

// Check that every line starts its next edge short of the rail and inside the start grid, so that each delay is
// shorter than its delay from the rail
void checkUnsettled(const RingResult& ring) {
    for (const NetResult& stage : ring.results) {
        CHECK(stage.edge.startFar > 0.0);
        CHECK(stage.edge.startFar < 0.3);
        CHECK(stage.edge.startNear < 0.3);
        CHECK(stage.edge.delay < stage.edge.railDelay);
    }
}

}  // namespace

TEST_CASE("a five-stage ring of linear stages has the stage delays of equation (2) from the rail", "[ring]") {
    // R = 1 kohm, C = 200 fF. A rising far end has R_T 2 kohm and C_T 10 fF (rt 2, ct 0.05), a falling one 1 kohm and
    // 12 fF (rt 1, ct 0.06). From the rail each stage takes t50(2, 0.05) and t50(1, 0.06) once a period.
    double rc = 1e3 * 200e-15;
    double rise = halfTime(2.0, 0.05) * rc;
    double fall = halfTime(1.0, 0.06) * rc;
    std::printf("ring: equation (2) gives t50 rise %.3f ps, fall %.3f ps, five stages %.3f ps\n", rise * 1e12,
                fall * 1e12, 5.0 * (rise + fall) * 1e12);

    // Time five stages, because with three a stage's next input edge crosses 20 % before its own far end has reached
    // 80 %. With five every line still starts short of the rail, so each delay is shorter than its delay from the rail.
    Models models = linearModels();
    CHECK_THAT(refusal(models, ringOf({"inv", "inv", "inv"})),
               ContainsSubstring("next edge starts before its far end has passed the upper slew threshold"));
    RingResult ring = timeRing(models, ringOf({"inv", "inv", "inv", "inv", "inv"}));
    CHECK_THAT(railPeriod(ring, "five inverters"), WithinRel(5.0 * (rise + fall), 2e-3));
    checkUnsettled(ring);
    for (size_t k = 0; k < 5; ++k) {
        CHECK_THAT(ring.farEnd(k, true).edge.railDelay, WithinRel(rise, 2e-3));
        CHECK_THAT(ring.farEnd(k, false).edge.railDelay, WithinRel(fall, 2e-3));
        CHECK(ring.farEnd(k, true).edge.outputRising);
        CHECK_FALSE(ring.farEnd(k, false).edge.outputRising);
    }
    CHECK(ring.invertingStages == 5);
    CHECK(ring.stageCount() == 5);
}

TEST_CASE("a ring of buffers closed by one inverter sums each stage's own edges", "[ring]") {
    // A rising far end of a buffer has rt 1.5, a falling one rt 0.8. Use four buffers and the inverter, because with
    // two buffers a stage's next edge starts before its far end has passed 80 %.
    double rc = 200e-12;
    double expected =
        (4.0 * (halfTime(1.5, 0.05) + halfTime(0.8, 0.06)) + halfTime(2.0, 0.05) + halfTime(1.0, 0.06)) * rc;
    Models models = linearModels();
    CHECK_THAT(refusal(models, ringOf({"buf", "inv", "buf"})), ContainsSubstring("upper slew threshold"));
    RingResult ring = timeRing(models, ringOf({"buf", "buf", "inv", "buf", "buf"}));
    double rail = railPeriod(ring, "buffer");
    std::printf("ring: buffer ring from the rail %.3f ps, equation (2) %.3f ps\n", rail * 1e12, expected * 1e12);
    CHECK_THAT(rail, WithinRel(expected, 2e-3));
    checkUnsettled(ring);
    CHECK(ring.invertingStages == 1);
    CHECK_THAT(ring.farEnd(0, true).edge.railDelay, WithinRel(halfTime(1.5, 0.05) * rc, 2e-3));
    CHECK_THAT(ring.farEnd(1, false).edge.railDelay, WithinRel(halfTime(0.8, 0.06) * rc, 2e-3));
    CHECK_THAT(ring.farEnd(2, true).edge.railDelay, WithinRel(halfTime(2.0, 0.05) * rc, 2e-3));
    CHECK_THAT(ring.farEnd(2, false).edge.railDelay, WithinRel(halfTime(1.0, 0.06) * rc, 2e-3));
}

TEST_CASE("a tap adds its pin to its own stage alone", "[ring]") {
    // The tap's 10 or 12 fF joins the load of stage 2 only, so ct there doubles. Five stages keep every release past
    // the upper slew threshold.
    RingSpec spec = ringOf({"inv", "inv", "inv", "inv", "inv"});
    spec.tapCell = "inv";
    spec.tapStage = 1;
    spec.tapOutput = 2e-15;
    RingResult ring = timeRing(linearModels(), spec);
    double rc = 200e-12;
    double plain = (halfTime(2.0, 0.05) + halfTime(1.0, 0.06)) * rc;
    double tapped = (halfTime(2.0, 0.10) + halfTime(1.0, 0.12)) * rc;
    double rail = railPeriod(ring, "tapped");
    std::printf("ring: tapped ring from the rail %.3f ps, equation (2) %.3f ps\n", rail * 1e12,
                (4 * plain + tapped) * 1e12);
    CHECK_THAT(rail, WithinRel(4.0 * plain + tapped, 2e-3));
    checkUnsettled(ring);
    CHECK_THAT(ring.farEnd(1, true).edge.railDelay, WithinRel(halfTime(2.0, 0.10) * rc, 2e-3));
    CHECK_THAT(ring.farEnd(1, false).edge.railDelay, WithinRel(halfTime(1.0, 0.12) * rc, 2e-3));
    CHECK_THAT(ring.farEnd(0, true).edge.railDelay, WithinRel(halfTime(2.0, 0.05) * rc, 2e-3));
    CHECK_THAT(ring.farEnd(2, true).edge.railDelay, WithinRel(halfTime(2.0, 0.05) * rc, 2e-3));
    CHECK(ring.specs[1].loads.size() == 2);
    CHECK(ring.specs[1].loads.back().output == 2e-15);
    CHECK(ring.specs[2].loads.size() == 1);

    spec.tapStage = 5;
    CHECK_THAT(refusal(linearModels(), spec), ContainsSubstring("tap on stage 6, but the ring has 5 stages"));
}

TEST_CASE("a ring needs three stages and an odd count of inverting ones", "[ring]") {
    Models models = linearModels();
    CHECK_THAT(refusal(models, ringOf({"inv", "inv"})), ContainsSubstring("2 stages, and a ring needs at least three"));
    CHECK_THAT(refusal(models, ringOf({"inv", "inv", "buf"})), ContainsSubstring("2 of the 3 stages invert"));
    CHECK_THAT(refusal(models, ringOf({"buf", "buf", "buf"})), ContainsSubstring("0 of the 3 stages invert"));
    CHECK_THAT(refusal(models, ringOf({"inv", "inv", "buf", "buf", "buf"})),
               ContainsSubstring("2 of the 5 stages invert"));

    // Time three inverters and two buffers, because with one buffer a stage's next edge starts before its far end has
    // passed 80 %
    CHECK_THAT(refusal(models, ringOf({"inv", "inv", "inv", "buf"})), ContainsSubstring("upper slew threshold"));
    CHECK(timeRing(models, ringOf({"inv", "inv", "inv", "buf", "buf"})).invertingStages == 3);
}

TEST_CASE("a stage with no inverting or non-inverting arc is refused by name", "[ring]") {
    Models models = linearModels();
    CHECK_THAT(refusal(models, ringOf({"inv", "same", "inv"})),
               ContainsSubstring("stage 2: same has no inverting or non-inverting arc from A to its output"));
    CHECK_THAT(refusal(models, ringOf({"inv", "inv", "half"})),
               ContainsSubstring("stage 3: half has no inverting or non-inverting arc from A"));
    RingSpec wrongPin = ringOf({"inv", "inv", "inv"});
    wrongPin.stages[0].pin = "B";
    CHECK_THAT(refusal(models, wrongPin), ContainsSubstring("stage 1: inv has no inverting or non-inverting arc from B"));
}

TEST_CASE("a wire past a driver's max_capacitance is refused by stage", "[ring]") {
    // 200 fF of wire and 10 or 12 fF of pin: a limit of 211 fF takes the rising far end and refuses the falling one.
    // Five stages keep every release past the upper slew threshold.
    RingSpec five = ringOf({"inv", "inv", "inv", "inv", "inv"});
    Models models = linearModels(211e-15);
    CHECK_THAT(refusal(models, five), ContainsSubstring("stage 1 (far end falling): total capacitance"));
    CHECK_THAT(refusal(models, five), ContainsSubstring("max_capacitance"));
    CHECK_NOTHROW(timeRing(linearModels(213e-15), five));
}

TEST_CASE("the stage slews must settle within the pass limit", "[ring]") {
    Models models = linearModels();
    RingSpec spec = ringOf({"slow", "slow", "slow", "slow", "slow"}, 1500.0);
    RingResult settled = timeRing(models, spec);
    std::printf("ring: five stages settled in %d passes, last change %.3g\n", settled.iterations, settled.lastChange);
    railPeriod(settled, "slow");
    checkUnsettled(settled);
    CHECK(settled.lastChange <= 1e-4);
    CHECK(settled.iterations > 3);

    // One pass fewer than it took fails, naming the tolerance and the limit
    CHECK_NOTHROW(timeRing(models, spec, RingLimits{settled.iterations, 1e-4}));
    CHECK_THAT(refusal(models, spec, RingLimits{settled.iterations - 1, 1e-4}),
               ContainsSubstring("did not settle to a relative 0.0001 within " + std::to_string(settled.iterations - 1)));
    CHECK_THAT(refusal(models, spec, RingLimits{0, 1e-4}), ContainsSubstring("limit must be at least 1"));
    CHECK_THAT(refusal(models, spec, RingLimits{50, 0.0}), ContainsSubstring("tolerance must be positive"));
}

TEST_CASE("a far end settles through the cell's own resistance past its upper threshold", "[ring][net]") {
    // The lazy cell's waveforms settle through 1 kohm rising and 2 kohm falling, while its R_T reads twice that. The
    // far end's 80 to 90 % part from the rail must follow the waveforms, as equation (2) gives it for rt 1 and 2 (ct
    // 0.05, 0.06). Five stages keep every release past the upper slew threshold.
    double rc = 200e-12;
    Models models = linearModels();
    RingResult ring = timeRing(models, ringOf({"lazy", "lazy", "lazy", "lazy", "lazy"}));
    checkUnsettled(ring);
    for (bool rising : {true, false}) {
        double rt = rising ? 2.0 : 1.0;
        double ct = rising ? 0.05 : 0.06;
        double expected = (stepTime(rt, ct, 0.9) - stepTime(rt, ct, 0.8)) * rc;

        // Time the stage again at its settled input, but from the rail, because the start's part moves its tail
        size_t step = &ring.farEnd(0, rising) - ring.results.data();
        NetSpec spec = ring.specs[step];
        spec.startFar = 0.0;
        spec.startNear = 0.0;
        NetResult rail = timeNet(models, spec);
        const EdgeResult& edge = rail.edge;
        CHECK_THAT(edge.delay, WithinRel(ring.results[step].edge.railDelay, 1e-12));
        double settling = edge.tail * edge.slew;
        std::printf("ring: lazy far end %s from the rail settles 80 to 90 %% in %.3f ps, equation (2) %.3f ps "
                    "(R_T's own %.3f ps)\n",
                    rising ? "rising" : "falling", settling * 1e12, expected * 1e12,
                    (stepTime(2 * rt, ct, 0.9) - stepTime(2 * rt, ct, 0.8)) * rc * 1e12);
        CHECK_THAT(settling, WithinRel(expected, 5e-3));
    }
}

TEST_CASE("a table without a start grid refuses an unsettled ring by its start", "[ring]") {
    // The five inverters start every edge short of the rail, which a table from the rail alone cannot time
    RingSpec five = ringOf({"inv", "inv", "inv", "inv", "inv"});
    Models rail = linearModels(1e-12, false);
    std::string message = refusal(rail, five);
    CHECK_THAT(message, ContainsSubstring("net stage "));
    CHECK_THAT(message,
               ContainsSubstring("of the swing short of the rail, past the characterised start of 0.000000 %"));
    CHECK_NOTHROW(timeRing(linearModels(), five));

    // Take a net just inside and just past a millionth of the swing, at either end of its line
    NetSpec spec;
    spec.name = "start";
    spec.driver = "inv";
    spec.relatedPin = "A";
    spec.layer = "met1";
    spec.lengthUm = 1000.0;
    spec.loads = {{"inv", "A", 1}};
    spec.startTime = -50e-12;
    double fromRail = timeNet(rail, spec).edge.delay;
    for (bool farEnd : {true, false}) {
        std::cout << "ring: a table without starts, " << (farEnd ? "far" : "near") << " end a millionth short\n";
        double& deficit = farEnd ? spec.startFar : spec.startNear;
        deficit = 0.999e-6;
        CHECK(timeNet(rail, spec).edge.delay == fromRail);
        deficit = 1.001e-6;
        CHECK_THROWS_WITH(timeNet(rail, spec), ContainsSubstring("past the characterised start of 0.000000 %"));
        deficit = 0.0;
    }
}
