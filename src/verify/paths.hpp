// Whole paths against transistor level
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "timing/net.hpp"
#include "verify/reference.hpp"

namespace dewl::verify {

// A chain of cells, each on its own wire, into a last load pin
struct PathCase {
    std::string name;
    double inputSlew = 0.0;  // s, at the first cell's input
    std::vector<ReferenceStage> stages;
    ReferenceLoad last;
};

// Read tests/cases/paths.csv: one row a stage, numbered from 1, and a last row with no wire naming the load pin.
// A gap in the numbering, a missing last load or a bad value is an error naming file and line.
std::vector<PathCase> readPathCases(const std::string& path);

// Timing specs of a path, each stage loaded by the next stage's input pin
std::vector<timing::NetSpec> pathSpecs(const PathCase& path, bool inputRising);

ReferenceCase pathReference(const PathCase& path);

// Whole-path delay error in percent of the reference
double pathErrorPct(double predicted, double reference);

// One path and input edge, predicted and simulated
struct PathComparison {
    std::string path;
    bool inputRising = true;
    std::vector<double> predictedArrival;  // at each stage's far end
    std::vector<double> referenceArrival;
    std::vector<double> predictedSlew;
    std::vector<double> referenceSlew;
    std::vector<std::string> stageArcs;    // driver cell, arc and output edge of each stage
    double errorPct() const { return pathErrorPct(predictedArrival.back(), referenceArrival.back()); }
};

// Worst far-end 20-80 % slew error over the stages of the rows, as a share of max(5 %, 2 ps); names the stage
double worstStageSlewRatio(const std::vector<PathComparison>& rows, std::string* where = nullptr);

// Delay of stage k alone, from its cell's input 50 % (the load pin of stage k - 1, or the path input) to its own
// load pin's 50 %
double stageDelay(const std::vector<double>& arrival, size_t k);

// Worst stage delay error over the stages of the rows, as a share of max(5 %, 2 ps); names the stage
double worstStageDelayRatio(const std::vector<PathComparison>& rows, std::string* where = nullptr);

// Per-stage table, per-path figures and the worst, delay_error_pct, the worst stage delay, stage_delay_error_ratio,
// and the worst stage slew, slew_error_ratio
void printPathsReport(const std::string& corner, const std::vector<PathComparison>& rows, std::ostream& out);

struct PathsOptions {
    std::string cases = "tests/cases/paths.csv";
    std::string models;  // folder of dewl_lpflow_CORNER.lib and drivers/CELL.bin
    int jobs = 2;
};

// The bench. A failed run or a path dewl cannot time is an error.
void runPathsBench(const PathsOptions& options, std::ostream& out);

}  // namespace dewl::verify
