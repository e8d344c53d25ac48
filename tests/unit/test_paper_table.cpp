// Paper table reader tests
#include <filesystem>
#include <iostream>
#include <string>
#include <unistd.h>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "ladder/ladder.hpp"
#include "ladder/paper.hpp"
#include "shared.hpp"
#include "util/error.hpp"
#include "util/files.hpp"

using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using dewl::ladder::PaperTable;

namespace {

const std::string kFixture = std::string(DEWL_SOURCE_DIR) + "/tests/fixtures/paper_table1.txt";

const std::vector<double> kAxis{0.0, 0.01, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0};

// The entry at exact axis values
const std::string& entryAt(const PaperTable& table, double ct, double rt) {
    size_t row = 0, column = 0;
    while (row < table.ctValues.size() && table.ctValues[row] != ct) ++row;
    while (column < table.rtValues.size() && table.rtValues[column] != rt) ++column;
    INFO("part " << table.part << ", C_T = " << ct << ", R_T = " << rt);
    REQUIRE(row < table.ctValues.size());
    REQUIRE(column < table.rtValues.size());
    return table.entries[row][column];
}

std::vector<std::string> fixtureLines() {
    std::string text = dewl::readFile(kFixture);
    std::vector<std::string> lines;
    size_t start = 0;
    while (start < text.size()) {
        size_t end = text.find('\n', start);
        if (end == std::string::npos) end = text.size();
        lines.push_back(text.substr(start, end - start));
        start = end + 1;
    }
    return lines;
}

std::string scratchFolder() {
    return "dewl_test_paper_" + std::to_string(getpid());
}

// A copy of the fixture with line `number` (from 1) replaced
std::string brokenCopy(const std::string& name, int number, const std::string& replacement) {
    std::vector<std::string> lines = fixtureLines();
    REQUIRE(number >= 1);
    REQUIRE(static_cast<size_t>(number) <= lines.size());
    lines[number - 1] = replacement;
    std::string text;
    for (const std::string& line : lines) text += line + "\n";
    return dewl::test::scratch(scratchFolder(), name, text);
}

// The line of the fixture, checked so that a regenerated fixture cannot shift the broken copies silently
std::string fixtureLine(int number, const std::string& expected) {
    std::vector<std::string> lines = fixtureLines();
    REQUIRE(static_cast<size_t>(number) <= lines.size());
    REQUIRE(lines[number - 1] == expected);
    return lines[number - 1];
}

std::string replaced(std::string line, const std::string& from, const std::string& to) {
    size_t at = line.find(from);
    REQUIRE(at != std::string::npos);
    return line.replace(at, from.size(), to);
}

void expectRefused(const std::string& what, const std::string& path, const std::string& where) {
    std::cout << "paper: " << what << " must be refused\n";
    REQUIRE_THROWS_AS(dewl::ladder::readPaperTables(path), dewl::Error);
    REQUIRE_THROWS_WITH(dewl::ladder::readPaperTables(path), ContainsSubstring(where));
    try {
        dewl::ladder::readPaperTables(path);
    } catch (const dewl::Error& error) {
        std::cout << "paper:   " << error.what() << "\n";
    }
}

}  // namespace

TEST_CASE("paper fixture carries its generated header", "[paper]") {
    std::vector<std::string> lines = fixtureLines();
    std::string header;
    for (const std::string& line : lines) {
        if (line.empty() || line[0] != '#') break;
        header += line + "\n";
    }
    std::cout << "paper: fixture header\n" << header;
    CHECK_THAT(header, ContainsSubstring("Generated file, do not edit"));
    CHECK_THAT(header, ContainsSubstring("tests/fixtures/extract_paper_table.sh"));
    CHECK_THAT(header, ContainsSubstring("Methods for\n# Analyzing a Word Line Delay"));
    CHECK_THAT(header, ContainsSubstring("section 2"));
    CHECK_THAT(header, ContainsSubstring("Part a, the first block, allows an error of 10%"));
    CHECK_THAT(header, ContainsSubstring("Part b, the second block, allows 3%"));
}

TEST_CASE("paper fixture reads to parts a and b over the paper's grid", "[paper]") {
    std::vector<PaperTable> tables = dewl::ladder::readPaperTables(kFixture);
    REQUIRE(tables.size() == 2);
    CHECK(tables[0].part == "a");
    CHECK(tables[1].part == "b");
    CHECK_THAT(tables[0].tolerance, WithinAbs(0.10, 1e-12));
    CHECK_THAT(tables[1].tolerance, WithinAbs(0.03, 1e-12));
    for (const PaperTable& table : tables) {
        std::cout << "paper: part " << table.part << " at " << 100.0 * table.tolerance << " %, "
                  << table.ctValues.size() << " C_T rows by " << table.rtValues.size() << " R_T columns\n";
        CHECK(table.rtValues == kAxis);
        CHECK(table.ctValues == kAxis);
        CHECK(table.rtValues == dewl::ladder::paperGrid());
        REQUIRE(table.entries.size() == 12);
        for (const auto& row : table.entries) CHECK(row.size() == 12);
        CHECK(table.unalignedColumn == 6);
        CHECK(table.unaligned.size() == 12);
    }
}

TEST_CASE("paper entries sit at their C_T row and R_T column", "[paper]") {
    std::vector<PaperTable> tables = dewl::ladder::readPaperTables(kFixture);
    REQUIRE(tables.size() == 2);
    const PaperTable& a = tables[0];
    const PaperTable& b = tables[1];

    // Corners
    CHECK(entryAt(a, 0.0, 0.0) == "P2");
    CHECK(entryAt(b, 0.0, 0.0) == "P3");
    CHECK(entryAt(a, 100.0, 100.0) == "N");
    CHECK(entryAt(b, 100.0, 100.0) == "N");
    CHECK(entryAt(a, 100.0, 0.0) == "R");
    CHECK(entryAt(a, 0.0, 100.0) == "C");
    std::cout << "paper: corners P2, P3 at C_T = R_T = 0 and N at C_T = R_T = 100 read\n";

    // Inner entries on either side of the unaligned column
    CHECK(entryAt(a, 0.5, 0.5) == "P1");
    CHECK(entryAt(a, 0.0, 5.0) == "C");
    CHECK(entryAt(a, 1.0, 2.0) == "L1");
    CHECK(entryAt(a, 5.0, 2.0) == "P");
    CHECK(entryAt(a, 5.0, 10.0) == "C");
    CHECK(entryAt(a, 10.0, 50.0) == "N");
    CHECK(entryAt(a, 20.0, 20.0) == "N");
    CHECK(entryAt(a, 0.2, 0.1) == "T1");
    CHECK(entryAt(b, 0.1, 0.0) == "T2");
    CHECK(entryAt(b, 0.0, 0.1) == "P2");
    CHECK(entryAt(b, 1.0, 0.2) == "T1");
    CHECK(entryAt(b, 5.0, 1.0) == "P1");
    CHECK(entryAt(b, 5.0, 2.0) == "L1");
    CHECK(entryAt(b, 10.0, 5.0) == "L1");
    CHECK(entryAt(b, 20.0, 100.0) == "C");
    CHECK(entryAt(b, 50.0, 20.0) == "C");
    CHECK(entryAt(b, 50.0, 50.0) == "N");
    std::cout << "paper: inner entries read on both sides of column 6\n";

    // The column under the R_T label
    CHECK(a.unaligned == std::vector<std::string>{"P1", "P1", "P1", "P1", "P1", "P1", "P1", "R", "R", "R", "R", "R"});
    CHECK(b.unaligned == std::vector<std::string>{"P1", "P1", "P1", "P1", "P1", "P1", "P1", "P1", "P1", "R", "R", "R"});
}

TEST_CASE("paper notes give the alignment and every unreadable entry", "[paper]") {
    std::vector<PaperTable> tables = dewl::ladder::readPaperTables(kFixture);
    REQUIRE(tables.size() == 2);
    for (const PaperTable& table : tables)
        for (const std::string& note : table.notes) std::cout << "paper: note: " << note << "\n";

    // Alignment and the column left out, in both parts
    for (const PaperTable& table : tables) {
        REQUIRE(table.notes.size() >= 2);
        CHECK_THAT(table.notes[0], ContainsSubstring("13 tokens after C_T stand one for one over each row's 13"));
        CHECK_THAT(table.notes[0], ContainsSubstring("labels C_T and R_T are dropped and the 12 numbers kept"));
        CHECK_THAT(table.notes[1], ContainsSubstring("column 6, under the label R_T between R_T = 0.5 and 1"));
    }

    // Bare P at R_T = 2 in rows C_T = 5 and 100 of part a, none in part b
    const PaperTable& a = tables[0];
    REQUIRE(a.notes.size() == 4);
    CHECK_THAT(a.notes[2], ContainsSubstring("entry 'P' at C_T = 5, R_T = 2 (line 15, row 8, column 8)"));
    CHECK_THAT(a.notes[3], ContainsSubstring("entry 'P' at C_T = 100, R_T = 2 (line 19, row 12, column 8)"));
    CHECK(tables[1].notes.size() == 2);

    // Every other entry names a candidate
    int unreadable = 0;
    for (const PaperTable& table : tables)
        for (const auto& row : table.entries)
            for (const std::string& entry : row)
                if (dewl::ladder::candidateName(entry).empty()) ++unreadable;
    CHECK(unreadable == 2);
}

TEST_CASE("paper entries turn into dewl's candidate names", "[paper]") {
    using dewl::ladder::candidateName;
    CHECK(candidateName("P1") == "pi1");
    CHECK(candidateName("P2") == "pi2");
    CHECK(candidateName("P3") == "pi3");
    CHECK(candidateName("P10") == "pi10");
    CHECK(candidateName("T1") == "T1");
    CHECK(candidateName("T2") == "T2");
    CHECK(candidateName("L1") == "L1");
    CHECK(candidateName("R") == "R");
    CHECK(candidateName("C") == "C");
    CHECK(candidateName("N") == "N");
    std::cout << "paper: P, T, L with a stage count and R, C, N read\n";

    // No stage count, a zero or padded count, another letter or case, trailing text
    for (const char* text : {"P", "T", "L", "P0", "P02", "p2", "t1", "X1", "P2a", "P-1", "RC", "n", ""}) {
        INFO("'" << text << "'");
        CHECK(candidateName(text).empty());
    }
    std::cout << "paper: bare letters and garbled names are no candidate\n";
}

TEST_CASE("broken copies of the paper fixture are refused", "[paper]") {
    // Fixture lines: part a on 6, its heading on 7 and rows on 8 to 19, part b on 21, its heading on 22
    std::string heading = fixtureLine(7, "C_T\t0\t.01\t.1\t.2\t.5\tR_T\t1\t2\t5\t10\t20\t50\t100");
    std::string rowTenth = fixtureLine(10, ".1\tP2\tP2\tP2\tP1\tP1\tP1\tP1\tC\tC\tC\tC\tC\tC");
    std::string rowFifth = fixtureLine(12, ".5\tT1\tT1\tT1\tP1\tP1\tP1\tP1\tC\tC\tC\tC\tC\tC");
    fixtureLine(6, "part a 10%");
    fixtureLine(21, "part b 3%");

    std::string missing = (std::filesystem::temp_directory_path() / "dewl_test_paper_absent.txt").string();
    expectRefused("a missing file", missing, missing);

    // Rows of 12, 13 and 15 tokens against the heading's 14
    expectRefused("a row of 12 tokens", brokenCopy("row12.txt", 10, ".1\tP2\tP2\tP2\tP1\tP1\tP1\tC\tC\tC\tC\tC"),
                  "row12.txt:10: row has 12 tokens, expected 14");
    expectRefused("a row of 13 tokens", brokenCopy("row13.txt", 10, replaced(rowTenth, "\tC\tC", "\tC")),
                  "row13.txt:10: row has 13 tokens, expected 14");
    expectRefused("a row of 15 tokens", brokenCopy("row15.txt", 10, (rowTenth + "\tC")),
                  "row15.txt:10: row has 15 tokens, expected 14");

    // Heading with a garbled number or label, no label, two labels, a number out of order, a wrong first label
    expectRefused("a heading with 1O for 10", brokenCopy("heading.txt", 7, replaced(heading, "\t10\t", "\t1O\t")),
                  "heading.txt:7: heading value: '1O' is not a plain number");
    expectRefused("a heading with R_I for R_T", brokenCopy("label.txt", 7, replaced(heading, "R_T", "R_I")),
                  "label.txt:7: heading value: 'R_I' is not a number");
    expectRefused("a heading with no label", brokenCopy("nolabel.txt", 7, replaced(heading, "\tR_T", "")),
                  "nolabel.txt:7: heading has no R_T label");
    expectRefused("a heading with R_T twice", brokenCopy("twice.txt", 7, replaced(heading, "\t20\t", "\tR_T\t")),
                  "twice.txt:7: heading holds the label R_T twice");
    expectRefused("a heading out of order", brokenCopy("order.txt", 7, replaced(heading, "\t.2\t", "\t.1\t")),
                  "order.txt:7: heading value '.1' is out of order");
    expectRefused("a heading not led by C_T", brokenCopy("lead.txt", 7, replaced(heading, "C_T", "R_T")),
                  "lead.txt:7: heading must begin with C_T");

    // Row values equal to the one above, below it, below zero, and garbled
    expectRefused("a row value equal to the one above",
                  brokenCopy("equal.txt", 10, replaced(rowTenth, ".1\t", ".01\t")),
                  "equal.txt:10: row value '.01' is out of order (after 0.01)");
    expectRefused("a row value below the one above",
                  brokenCopy("below.txt", 12, replaced(rowFifth, ".5\t", ".15\t")),
                  "below.txt:12: row value '.15' is out of order (after 0.2)");
    expectRefused("a row value below zero",
                  brokenCopy("negative.txt", 8, "-.01\tP2\tP2\tP2\tP1\tP1\tP1\tP1\tP1\tC\tC\tC\tC\tC"),
                  "negative.txt:8: row value '-.01' is negative");
    expectRefused("a row value .1O", brokenCopy("value.txt", 10, replaced(rowTenth, ".1\t", ".1O\t")),
                  "value.txt:10: row value: '.1O' is not a plain number");

    // Part lines: a garbled tolerance, an empty file, one part only, a third part
    expectRefused("a tolerance 1O%", brokenCopy("tolerance.txt", 6, "part a 1O%"),
                  "tolerance.txt:6: tolerance: '1O' is not a plain number");
    expectRefused("an empty file", dewl::test::scratch(scratchFolder(), "empty.txt", ""),
                  "empty.txt: expected parts a and b, found 0");
    std::vector<std::string> lines = fixtureLines();
    std::string partA;
    for (size_t index = 0; index < 19; ++index) partA += lines[index] + "\n";
    expectRefused("part a alone", dewl::test::scratch(scratchFolder(), "one.txt", partA),
                  "one.txt: expected parts a and b, found 1");
    std::string threeParts;
    for (const std::string& line : lines) threeParts += line + "\n";
    for (size_t index = 20; index < lines.size(); ++index) threeParts += lines[index] + "\n";
    expectRefused("a third part", dewl::test::scratch(scratchFolder(), "three.txt", threeParts),
                  "three.txt:35: a third part, only a and b are expected");
}
