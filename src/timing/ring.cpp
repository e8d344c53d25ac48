// Ring oscillator timing
#include "timing/ring.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "timing/models.hpp"
#include "timing/start.hpp"
#include "util/error.hpp"

namespace dewl::timing {

namespace {

double relativeChange(double before, double after) {
    double scale = std::max(std::fabs(before), std::fabs(after));
    return scale > 0.0 ? std::fabs(after - before) / scale : 0.0;
}

std::string edgeWord(bool rising) { return rising ? "rising" : "falling"; }

// Scale of a start's deficit in the settling test, so that a change of 1e-6 of the swing counts as 1e-4
constexpr double kDeficitScale = 1e-2;

struct StartDeficit {
    double far = 0.0;
    double near = 0.0;
    double time = 0.0;
};

// The far end and near end of a step's line at its release, as left by the same stage's edge before: that edge's
// waveform a lap of delays later. A guess keeps the deficits inside the characterised start.
StartDeficit ringStart(const Models& models, const RingResult& ring, size_t step, bool strict) {
    size_t steps = ring.results.size();
    size_t count = steps / 2;
    const NetSpec& spec = ring.specs[step];
    const DriverTable& table = models.driver(spec.driver, spec.relatedPin, spec.inputRising);
    double slew = spec.inputSlew;
    if (!strict && table.startShare > 0.0)
        slew = std::clamp(slew, table.startSlews.front(), table.startSlews.back());
    double lap = 0.0;
    for (size_t k = 1; k <= count; ++k) lap += ring.results[(step + steps - k) % steps].edge.delay;
    size_t before = (step + count) % steps;
    const NetResult& previous = ring.results[before];
    // Release a table without starts where a ramp of this slew crosses its first slew threshold, so that its
    // deficits are still read and refused by timeNet
    double release = table.startShare > 0.0 ? startRelease(table, slew) : -0.5 * slew;
    double at = lap + release;
    if (!(at > previous.edge.railUpper))
        throw Error("ring: stage " + std::to_string(step % count + 1) +
                    "'s next edge starts before its far end has passed the upper slew threshold");
    EdgeWaveform waveform(previous);
    StartDeficit deficit{1.0 - waveform.far(at), 1.0 - waveform.near(at), release};
    if (!strict) {
        double bound = table.startShare;
        deficit.far = std::clamp(deficit.far, -bound, bound);
        deficit.near = std::clamp(deficit.near, -bound, bound);
    }
    return deficit;
}

}  // namespace

const NetResult& RingResult::farEnd(size_t stage, bool rising) const {
    size_t count = stageCount();
    if (stage >= count) throw Error("ring: no stage " + std::to_string(stage + 1));
    const NetResult& firstLap = results[stage];
    return firstLap.edge.outputRising == rising ? firstLap : results[stage + count];
}

bool stageInverts(const Models& models, const std::string& cell, const std::string& pin) {
    const DriverTable* rising = nullptr;
    const DriverTable* falling = nullptr;
    try {
        rising = &models.driver(cell, pin, true);
        falling = &models.driver(cell, pin, false);
    } catch (const Error& error) {
        throw Error(cell + " has no inverting or non-inverting arc from " + pin + " to its output (" + error.what() +
                    ")");
    }
    if (rising->outputRising == falling->outputRising)
        throw Error(cell + " has no inverting or non-inverting arc from " + pin + " to its output: both input edges give a " +
                    edgeWord(rising->outputRising) + " output");
    return !rising->outputRising;
}

RingResult timeRing(const Models& models, const RingSpec& ring, const RingLimits& limits) {
    size_t count = ring.stages.size();
    if (count < 3) throw Error("ring: " + std::to_string(count) + " stages, and a ring needs at least three");
    if (limits.maxIterations < 1) throw Error("ring: the iteration count limit must be at least 1");
    if (!(limits.tolerance > 0.0)) throw Error("ring: the settling tolerance must be positive");
    bool tapped = !ring.tapCell.empty();
    if (tapped && ring.tapStage >= count)
        throw Error("ring: tap on stage " + std::to_string(ring.tapStage + 1) + ", but the ring has " +
                    std::to_string(count) + " stages");
    if (tapped && (!(ring.tapOutput >= 0.0) || !std::isfinite(ring.tapOutput)))
        throw Error("ring: the tap cell's output load must not be negative");

    // Count the inverting stages
    RingResult result;
    std::vector<bool> inverts;
    for (size_t k = 0; k < count; ++k) {
        const RingStage& stage = ring.stages[k];
        if (!(stage.lengthUm > 0.0))
            throw Error("ring: stage " + std::to_string(k + 1) + " needs a positive wire length");
        try {
            inverts.push_back(stageInverts(models, stage.cell, stage.pin));
        } catch (const Error& error) {
            throw Error("ring: stage " + std::to_string(k + 1) + ": " + error.what());
        }
        if (inverts.back()) ++result.invertingStages;
    }
    if (result.invertingStages % 2 == 0)
        throw Error("ring: " + std::to_string(result.invertingStages) + " of the " + std::to_string(count) +
                    " stages invert, and a ring oscillates only with an odd count");

    // Lay out two laps, each stage driving the next stage's cell, the first lap from a rising input
    bool inputRising = true;
    for (size_t step = 0; step < 2 * count; ++step) {
        size_t k = step % count;
        const RingStage& stage = ring.stages[k];
        const RingStage& next = ring.stages[(k + 1) % count];
        bool outputRising = inverts[k] ? !inputRising : inputRising;
        NetSpec spec;
        spec.name = "stage " + std::to_string(k + 1) + " (far end " + edgeWord(outputRising) + ")";
        spec.driver = stage.cell;
        spec.relatedPin = stage.pin;
        spec.layer = stage.layer;
        spec.lengthUm = stage.lengthUm;
        spec.loads = {{next.cell, next.pin, 1}};
        if (tapped && k == ring.tapStage) {
            double output = ring.tapOutput > 0.0 ? ring.tapOutput
                                                 : models.receiver(ring.tapCell, ring.tapPin, outputRising).loads.front();
            spec.loads.push_back({ring.tapCell, ring.tapPin, 1, output});
        }
        spec.inputRising = inputRising;
        spec.inputSlew = 100e-12;
        spec.loadOutput = models.wire(next.layer).faradPerUm * next.lengthUm;
        result.specs.push_back(spec);
        inputRising = outputRising;
    }

    // Pass round both laps, each step taking its input from the step before and its load cell's output load from
    // the step after as the last pass left it. Guesses first, then settled values with every limit checked.
    size_t steps = result.specs.size();
    result.results.assign(steps, NetResult{});
    bool settled = false;
    for (bool strict : {false, true}) {
        settled = false;
        int passes = 0;
        while (!settled) {
            if (result.iterations >= limits.maxIterations) {
                std::ostringstream text;
                text << "ring: the stage input slews did not settle to a relative " << limits.tolerance << " within "
                     << limits.maxIterations << " passes (last change " << result.lastChange << ")";
                throw Error(text.str());
            }
            ++result.iterations;
            ++passes;
            double worst = 0.0;
            for (size_t step = 0; step < steps; ++step) {
                NetSpec& spec = result.specs[step];
                if (result.iterations > 1 || step > 0) {
                    const EdgeResult& before = result.results[(step + steps - 1) % steps].edge;
                    worst = std::max(worst, relativeChange(spec.inputSlew, before.slew));
                    worst = std::max(worst, relativeChange(spec.inputTail, before.tail));
                    spec.inputSlew = before.slew;
                    spec.inputTail = before.tail;
                }

                // Start from what the same stage's edge before left on its line, once that edge is timed
                const NetResult& previous = result.results[(step + count) % steps];
                if (!previous.edge.settlingDrive.source.t.empty()) {
                    StartDeficit deficit = ringStart(models, result, step, strict);
                    worst = std::max(worst, std::fabs(deficit.far - spec.startFar) / kDeficitScale);
                    worst = std::max(worst, std::fabs(deficit.near - spec.startNear) / kDeficitScale);
                    spec.startFar = deficit.far;
                    spec.startNear = deficit.near;
                    spec.startTime = deficit.time;
                }
                result.results[step] = strict ? timeNet(models, spec) : guessNet(models, spec);
            }
            for (size_t step = 0; step < steps; ++step) {
                double next = result.results[(step + 1) % steps].edge.ceff;
                worst = std::max(worst, relativeChange(result.specs[step].loadOutput, next));
                result.specs[step].loadOutput = next;
            }
            // Judge the guesses from their second pass, since the first compares with the starting values alone
            result.lastChange = worst;
            settled = (strict || passes > 1) && worst <= limits.tolerance;
        }
    }

    // Sum every stage's rising and falling delay
    for (const NetResult& stage : result.results) result.period += stage.edge.delay;
    return result;
}

}  // namespace dewl::timing
