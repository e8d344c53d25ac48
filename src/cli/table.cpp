// dewl table
#include <cmath>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

#include "cli/commands.hpp"
#include "ladder/choice.hpp"
#include "ladder/paper.hpp"
#include "line/line.hpp"
#include "util/error.hpp"
#include "util/units.hpp"
#include "verify/histogram.hpp"

namespace dewl::cli {

namespace {

struct TableArguments {
    std::string tol = "10%";
    std::string paper = "tests/fixtures/paper_table1.txt";
};

// Place of a candidate in dewl's order of trial, for telling why two choices differ
int rank(const ladder::Candidate& candidate) {
    if (candidate.lumped) return candidate.entry == 'N' ? 0 : 1;
    int kind = candidate.kind == ladder::Kind::L ? 0 : candidate.kind == ladder::Kind::Pi ? 1 : 2;
    return 2 + 3 * (candidate.stages - 1) + kind;
}

std::string percent(double share) {
    char text[32];
    std::snprintf(text, sizeof text, "%+.4f %%", 100.0 * share);
    return text;
}

std::string axis(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

// The paper's table for a tolerance, or null when it gives none
const ladder::PaperTable* paperTableFor(const std::vector<ladder::PaperTable>& tables, double tol) {
    for (const ladder::PaperTable& table : tables)
        if (std::fabs(table.tolerance - tol) <= 1e-9) return &table;
    return nullptr;
}

void printClaims() {
    std::printf("The paper's claims at R_T = C_T = 0 (section 2), as dewl computes them\n");
    const std::pair<const char*, const char*> claims[] = {{"L3", "about 30 %"}, {"pi3", "about 2.3 %"},
                                                          {"T3", "about 2.3 %"}};
    for (const auto& [name, claim] : claims)
        std::printf("  %-4s REMP %s (the paper: %s)\n", name,
                    percent(ladder::signedRemp(ladder::parseCandidate(name), 0.0, 0.0)).c_str(), claim);
}

void printT09() {
    // Refit on the paper's grid where R_T and C_T are at most 1, each point's relative error weighted alike
    std::vector<line::T09Point> region, elsewhere;
    for (double ct : ladder::paperGrid())
        for (double rt : ladder::paperGrid()) {
            line::T09Point point{rt, ct, line::t09Exact(rt, ct)};
            (rt <= 1.0 && ct <= 1.0 ? region : elsewhere).push_back(point);
        }
    line::T09Coefficients paper{1.02, 2.21};
    line::T09Coefficients refit = line::fitT09(region);
    std::printf("\nEquation (4), t0.9 = CR [a + b (R_T + C_T + R_T C_T)], against dewl's own t0.9 of equation (1)\n");
    std::printf("  refit by least squares of the relative error, each of the %zu grid points with R_T, C_T <= 1 "
                "weighted alike\n", region.size());
    std::printf("  coefficients      a         b      worst R_T, C_T <= 1   worst elsewhere (%zu points)\n",
                elsewhere.size());
    for (const auto& [name, coefficients] : {std::pair{"paper ", paper}, std::pair{"refit ", refit}}) {
        line::T09Worst inside = line::worstT09Error(region, coefficients);
        line::T09Worst outside = line::worstT09Error(elsewhere, coefficients);
        std::printf("  %s       %7.4f   %7.4f   %s at %g, %g      %s at %g, %g\n", name, coefficients.a, coefficients.b,
                    percent(inside.error).c_str(), inside.point.rt, inside.point.ct, percent(outside.error).c_str(),
                    outside.point.rt, outside.point.ct);
    }
    std::printf("  the paper claims 1.1 %% where R_T, C_T <= 1 and 4 %% elsewhere\n");
}

// Agreements had another of a recognised row's 13 columns been the one left out
void printOtherAlignments(const ladder::PaperTable& paper, const std::vector<std::vector<ladder::Choice>>& choices) {
    size_t width = paper.rtValues.size() + 1;
    std::vector<int> agree(width, 0);
    for (size_t i = 0; i < paper.ctValues.size(); ++i) {
        std::vector<std::string> row = paper.entries[i];
        row.insert(row.begin() + (paper.unalignedColumn - 1), paper.unaligned[i]);
        for (size_t dropped = 0; dropped < width; ++dropped) {
            std::vector<std::string> kept = row;
            kept.erase(kept.begin() + dropped);
            for (size_t j = 0; j < kept.size(); ++j)
                if (ladder::candidateName(kept[j]) == choices[i][j].candidate.name()) ++agree[dropped];
        }
    }
    std::printf("  agreements had column N of the recognised rows been left out instead:");
    for (size_t dropped = 0; dropped < width; ++dropped)
        std::printf(" %zu: %d%s", dropped + 1, agree[dropped],
                    static_cast<int>(dropped + 1) == paper.unalignedColumn ? " (the one left out)" : "");
    std::printf("\n");
}

void runTable(const TableArguments& arguments) {
    double tol = parseFraction(arguments.tol);
    std::vector<ladder::PaperTable> tables = ladder::readPaperTables(arguments.paper);
    const ladder::PaperTable* paper = paperTableFor(tables, tol);
    const std::vector<double>& grid = ladder::paperGrid();

    std::printf("dewl table: tolerance %g %%", 100.0 * tol);
    if (paper) std::printf(", beside the paper's table 1 at %g %% (section 2)\n", 100.0 * paper->tolerance);
    else std::printf("; the paper's table 1 gives 10 %% and 3 %% alone, so no paper entry stands beside dewl's\n");
    std::printf("Candidates: N, then R and C (the smaller REMP first), then L, pi and T ladders of 1 to %d stages;\n"
                "each is judged by its own smallest pole\n\n", ladder::maxStages);
    printClaims();

    // Check the paper's axes against the grid
    if (paper && (paper->rtValues != grid || paper->ctValues != grid))
        throw Error(arguments.paper + ": the paper's axes are not the grid 0, 0.01, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100");

    // Choose at every grid point
    std::vector<std::vector<ladder::Choice>> choices(grid.size());
    for (size_t i = 0; i < grid.size(); ++i)
        for (double rt : grid) choices[i].push_back(ladder::chooseEntry(rt, grid[i], tol));

    std::printf("\nChoice by R_T (columns) and C_T (rows)%s\n", paper ? ", dewl's entry / the paper's" : "");
    std::printf("%-9s", "C_T\\R_T");
    for (double rt : grid) std::printf("%10s", axis(rt).c_str());
    std::printf("\n");
    for (size_t i = 0; i < grid.size(); ++i) {
        std::printf("%-9s", axis(grid[i]).c_str());
        for (size_t j = 0; j < grid.size(); ++j) {
            std::string cell = choices[i][j].candidate.name();
            if (paper) cell += "/" + paper->entries[i][j];
            std::printf("%10s", cell.c_str());
        }
        std::printf("\n");
    }

    // Count agreements and explain each disagreement
    if (paper) {
        int agree = 0, readable = 0;
        std::vector<std::string> differ;
        for (size_t i = 0; i < grid.size(); ++i) {
            for (size_t j = 0; j < grid.size(); ++j) {
                double rt = grid[j], ct = grid[i];
                std::string where = "R_T = " + axis(rt) + ", C_T = " + axis(ct);
                std::string name = ladder::candidateName(paper->entries[i][j]);
                if (name.empty()) continue;
                ++readable;
                const ladder::Choice& own = choices[i][j];
                if (name == own.candidate.name()) {
                    ++agree;
                    continue;
                }
                ladder::Candidate theirs = ladder::parseCandidate(name);
                double remp = ladder::signedRemp(theirs, rt, ct);
                std::string why;
                if (!(std::fabs(remp) <= tol)) why = "the paper's entry lies past the tolerance";
                else if (rank(own.candidate) < rank(theirs)) why = "both lie within; dewl tries its own first";
                else if (std::fabs(remp) == std::fabs(own.remp)) why = "R and C have equal REMPs here; dewl takes R";
                else why = "both lie within; of R and C dewl takes the smaller REMP";
                differ.push_back(where + ": dewl " + own.candidate.name() + " (REMP " + percent(own.remp) +
                                 "), the paper " + name + " (REMP " + percent(remp) + "); " + why);
            }
        }
        std::printf("\nAgreement: %d of %d readable entries of the paper\n", agree, readable);
        for (const std::string& note : paper->notes) std::printf("  %s\n", note.c_str());
        printOtherAlignments(*paper, choices);
        std::printf("Disagreements: %zu\n", differ.size());
        for (const std::string& line : differ) std::printf("  %s\n", line.c_str());
    }

    // Show how close dewl's choices come to the tolerance
    verify::Histogram histogram(-100.0 * tol, 100.0 * tol, 10);
    for (const auto& row : choices)
        for (const ladder::Choice& choice : row) histogram.add(100.0 * choice.remp);
    std::printf("\n%s", histogram.render("REMP of dewl's choices, %").c_str());
    printT09();
}

}  // namespace

void addTable(CLI::App& app) {
    auto arguments = std::make_shared<TableArguments>();
    auto* command = app.add_subcommand("table", "the ladder choice over the paper's R_T by C_T grid, beside its table 1");
    command->add_option("--tol", arguments->tol, "largest REMP, as 10% or 0.1 (10%)");
    command->add_option("--paper", arguments->paper, "the fixture of the paper's table 1 (tests/fixtures/paper_table1.txt)");
    command->callback([arguments]() { runTable(*arguments); });
}

}  // namespace dewl::cli
