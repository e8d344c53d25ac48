// Word-line paper's ladder table
#pragma once

#include <string>
#include <vector>

namespace dewl::ladder {

// One part of table 1 of "Methods for Analyzing a Word Line Delay and Their Applications (On the Reduction of a Word
// Line Delay)", section 2, as its reference copy recognises it. Rows are C_T and columns R_T.
struct PaperTable {
    std::string part;     // "a" or "b"
    double tolerance = 0.0;  // allowed error as a share (0.1 for 10%)
    std::vector<double> rtValues;
    std::vector<double> ctValues;
    std::vector<std::vector<std::string>> entries;  // [ct][rt] as recognised

    // The column under the heading's R_T label, which has no R_T value: its place in a recognised row (1 for the
    // first entry) and its entry in every row
    int unalignedColumn = 0;
    std::vector<std::string> unaligned;

    // How the columns were aligned, and every entry that names no candidate
    std::vector<std::string> notes;
};

// Parts a and b of the fixture written by tests/fixtures/extract_paper_table.sh. A missing file, a garbled heading, a
// row with the wrong token count, a value out of order or a number that does not parse is an error naming the file
// and line.
std::vector<PaperTable> readPaperTables(const std::string& path);

// "P2" gives "pi2", "T1" "T1", "L1" "L1", and "R", "C" and "N" themselves; empty when the text names no candidate
std::string candidateName(const std::string& recognised);

}  // namespace dewl::ladder
