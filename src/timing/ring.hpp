// Ring oscillator timing
#pragma once

#include <string>
#include <vector>

#include "timing/net.hpp"

namespace dewl::timing {

class Models;

// One stage: a cell driving its own wire into the next stage's cell
struct RingStage {
    std::string cell;
    std::string pin = "A";   // the cell's input in the ring
    std::string layer;
    double lengthUm = 0.0;
};

// A closed chain of stages, the last driving the first, with at most one tap load on one stage's far end
struct RingSpec {
    std::vector<RingStage> stages;
    std::string tapCell;        // empty for none
    std::string tapPin = "A";
    size_t tapStage = 0;        // index of the stage whose wire carries the tap
    double tapOutput = 0.0;     // F on the tap cell's own output; 0 takes its receiver tables' smallest load
};

// The stage input slews, tails and load outputs must settle to a relative `tolerance` within `maxIterations`
// passes round the ring, and each stage's start short of the rail to `tolerance` hundredths of the swing, or the
// ring fails
struct RingLimits {
    int maxIterations = 50;
    double tolerance = 1e-4;
};

// Two laps of the ring: steps 0 to N - 1 start with stage 1's input rising, steps N to 2N - 1 with it falling
struct RingResult {
    std::vector<NetSpec> specs;
    std::vector<NetResult> results;
    double period = 0.0;       // every stage's rising and falling delay, summed
    int iterations = 0;        // passes round the ring until settled
    double lastChange = 0.0;   // largest relative change of the last pass
    int invertingStages = 0;

    size_t stageCount() const { return specs.size() / 2; }

    // Stage k's figures for its far end rising or falling
    const NetResult& farEnd(size_t stage, bool rising) const;
};

// Whether the arc from `pin` to the cell's output inverts. A cell with no model for either input edge, or whose
// two edges are neither inverting nor non-inverting together, is an error naming it.
bool stageInverts(const Models& models, const std::string& cell, const std::string& pin);

// Time a ring: each stage's input slew and tail are its previous stage's far end, and its start short of the rail
// is what its own edge before left on its line, all iterated round both laps to a fixed point, and each load pin is
// read at its own cell's Ceff. An even count of inverting stages, fewer than three
// stages, a tap on no stage, and every limit of a net are errors naming the stage.
RingResult timeRing(const Models& models, const RingSpec& ring, const RingLimits& limits = RingLimits{});

}  // namespace dewl::timing
