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
// `followsInput` a ramp half as long as the input's, 20 ps late, so that each stage's slew depends on the one before
DriverTable stepTable(const std::string& cell, bool inputRising, bool outputRising, double resistance,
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
    return table;
}

dewl::model::ReceiverTable flatReceiver(double capacitance) {
    return dewl::test::rampReceiver({5e-12, 3e-9}, {0.5e-15, 1e-12}, {{capacitance, capacitance}, {capacitance, capacitance}},
                                    {{capacitance, capacitance}, {capacitance, capacitance}});
}

// Linear cells of input A and output Y: "inv" inverts with R_T 2 kohm rising and 1 kohm falling, "buf" does not
// and has 1.5 and 0.8 kohm, "same" gives a rising output on both input edges, "half" has a rising input's model
// only, "slow" is "inv" following its input's ramp, and "lazy" is "inv" with an R_T twice its waveforms' own
Models linearModels(double maxCapacitance = 1e-12) {
    Models models;
    models.setCorner("tt", 1.8);
    models.setThresholds({0.5, 0.2, 0.8}, {0.5, 0.2, 0.8});
    models.addDriver(stepTable("inv", true, false, 1e3));
    models.addDriver(stepTable("inv", false, true, 2e3));
    models.addDriver(stepTable("buf", true, true, 1.5e3));
    models.addDriver(stepTable("buf", false, false, 0.8e3));
    models.addDriver(stepTable("same", true, true, 1e3));
    models.addDriver(stepTable("same", false, true, 1e3));
    models.addDriver(stepTable("half", true, false, 1e3));
    models.addDriver(stepTable("slow", true, false, 1e3, true));
    models.addDriver(stepTable("slow", false, true, 2e3, true));
    models.addDriver(stepTable("lazy", true, false, 1e3, false, 2e3));
    models.addDriver(stepTable("lazy", false, true, 2e3, false, 4e3));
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

}  // namespace

TEST_CASE("a three-stage ring of linear stages has the period of equation (2)", "[ring]") {
    // R = 1 kohm, C = 200 fF. A rising far end has R_T 2 kohm and C_T 10 fF (rt 2, ct 0.05), a falling one 1 kohm and
    // 12 fF (rt 1, ct 0.06). Each stage switches once each way a period, so T = 3 RC (t50(2, 0.05) + t50(1, 0.06)).
    double rc = 1e3 * 200e-15;
    double rise = halfTime(2.0, 0.05) * rc;
    double fall = halfTime(1.0, 0.06) * rc;
    double expected = 3.0 * (rise + fall);
    std::printf("ring: equation (2) gives t50 rise %.3f ps, fall %.3f ps, period %.3f ps\n", rise * 1e12, fall * 1e12,
                expected * 1e12);

    RingResult ring = timeRing(linearModels(), ringOf({"inv", "inv", "inv"}));
    std::printf("ring: dewl period %.3f ps in %d passes\n", ring.period * 1e12, ring.iterations);
    CHECK_THAT(ring.period, WithinRel(expected, 2e-3));
    for (size_t k = 0; k < 3; ++k) {
        CHECK_THAT(ring.farEnd(k, true).edge.delay, WithinRel(rise, 2e-3));
        CHECK_THAT(ring.farEnd(k, false).edge.delay, WithinRel(fall, 2e-3));
        CHECK(ring.farEnd(k, true).edge.outputRising);
        CHECK_FALSE(ring.farEnd(k, false).edge.outputRising);
    }
    CHECK(ring.invertingStages == 3);
    CHECK(ring.stageCount() == 3);
}

TEST_CASE("a ring of buffers closed by one inverter sums each stage's own edges", "[ring]") {
    // Two buffers and the inverter: a rising far end of a buffer has rt 1.5, a falling one rt 0.8
    double rc = 200e-12;
    double expected =
        (2.0 * (halfTime(1.5, 0.05) + halfTime(0.8, 0.06)) + halfTime(2.0, 0.05) + halfTime(1.0, 0.06)) * rc;
    RingResult ring = timeRing(linearModels(), ringOf({"buf", "inv", "buf"}));
    std::printf("ring: mixed ring %.3f ps, equation (2) %.3f ps\n", ring.period * 1e12, expected * 1e12);
    CHECK_THAT(ring.period, WithinRel(expected, 2e-3));
    CHECK(ring.invertingStages == 1);
    CHECK_THAT(ring.farEnd(0, true).edge.delay, WithinRel(halfTime(1.5, 0.05) * rc, 2e-3));
    CHECK_THAT(ring.farEnd(1, true).edge.delay, WithinRel(halfTime(2.0, 0.05) * rc, 2e-3));
}

TEST_CASE("a tap adds its pin to its own stage alone", "[ring]") {
    // The tap's 10 or 12 fF joins the load of stage 2 only, so ct there doubles
    RingSpec spec = ringOf({"inv", "inv", "inv"});
    spec.tapCell = "inv";
    spec.tapStage = 1;
    spec.tapOutput = 2e-15;
    RingResult ring = timeRing(linearModels(), spec);
    double rc = 200e-12;
    double plain = (halfTime(2.0, 0.05) + halfTime(1.0, 0.06)) * rc;
    double tapped = (halfTime(2.0, 0.10) + halfTime(1.0, 0.12)) * rc;
    std::printf("ring: tapped ring %.3f ps, equation (2) %.3f ps\n", ring.period * 1e12, (2 * plain + tapped) * 1e12);
    CHECK_THAT(ring.period, WithinRel(2.0 * plain + tapped, 2e-3));
    CHECK_THAT(ring.farEnd(1, true).edge.delay, WithinRel(halfTime(2.0, 0.10) * rc, 2e-3));
    CHECK_THAT(ring.farEnd(0, true).edge.delay, WithinRel(halfTime(2.0, 0.05) * rc, 2e-3));
    CHECK(ring.specs[1].loads.size() == 2);
    CHECK(ring.specs[1].loads.back().output == 2e-15);

    spec.tapStage = 3;
    CHECK_THAT(refusal(linearModels(), spec), ContainsSubstring("tap on stage 4, but the ring has 3 stages"));
}

TEST_CASE("a ring needs three stages and an odd count of inverting ones", "[ring]") {
    Models models = linearModels();
    CHECK_THAT(refusal(models, ringOf({"inv", "inv"})), ContainsSubstring("2 stages, and a ring needs at least three"));
    CHECK_THAT(refusal(models, ringOf({"inv", "inv", "buf"})), ContainsSubstring("2 of the 3 stages invert"));
    CHECK_THAT(refusal(models, ringOf({"buf", "buf", "buf"})), ContainsSubstring("0 of the 3 stages invert"));
    CHECK(timeRing(models, ringOf({"inv", "inv", "inv", "buf"})).invertingStages == 3);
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
    // 200 fF of wire and 10 or 12 fF of pin: a limit of 211 fF takes the rising far end and refuses the falling one
    Models models = linearModels(211e-15);
    CHECK_THAT(refusal(models, ringOf({"inv", "inv", "inv"})),
               ContainsSubstring("stage 1 (far end falling): total capacitance"));
    CHECK_THAT(refusal(models, ringOf({"inv", "inv", "inv"})), ContainsSubstring("max_capacitance"));
    CHECK_NOTHROW(timeRing(linearModels(213e-15), ringOf({"inv", "inv", "inv"})));
}

TEST_CASE("the stage slews must settle within the pass limit", "[ring]") {
    Models models = linearModels();
    RingSpec spec = ringOf({"slow", "slow", "slow", "slow", "slow"}, 1500.0);
    RingResult settled = timeRing(models, spec);
    std::printf("ring: five stages settled in %d passes, last change %.3g\n", settled.iterations, settled.lastChange);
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
    // far end's 80 to 90 % part must follow the waveforms, as equation (2) gives it for rt 1 and 2 (ct 0.05, 0.06).
    double rc = 200e-12;
    RingResult ring = timeRing(linearModels(), ringOf({"lazy", "lazy", "lazy"}));
    for (bool rising : {true, false}) {
        double rt = rising ? 2.0 : 1.0;
        double ct = rising ? 0.05 : 0.06;
        double expected = (stepTime(rt, ct, 0.9) - stepTime(rt, ct, 0.8)) * rc;
        const EdgeResult& edge = ring.farEnd(0, rising).edge;
        double settling = edge.tail * edge.slew;
        std::printf("ring: lazy far end %s settles 80 to 90 %% in %.3f ps, equation (2) %.3f ps (R_T's own %.3f ps)\n",
                    rising ? "rising" : "falling", settling * 1e12, expected * 1e12,
                    (stepTime(2 * rt, ct, 0.9) - stepTime(2 * rt, ct, 0.8)) * rc * 1e12);
        CHECK_THAT(settling, WithinRel(expected, 5e-3));
    }
}
