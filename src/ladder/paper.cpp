// Word-line paper's ladder table
#include "ladder/paper.hpp"

#include <cctype>
#include <fstream>
#include <sstream>

#include "util/error.hpp"
#include "util/text.hpp"
#include "util/units.hpp"

namespace dewl::ladder {

namespace {

std::string text(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

// A value of either axis, never negative
double axisValue(const std::string& token, const std::string& where, const std::string& what) {
    double value = parseNumber(token, where + ": " + what);
    if (value < 0.0) throw Error(where + ": " + what + " '" + token + "' is negative");
    return value;
}

// Where one heading column sits among the R_T values, for the notes
std::string placeOf(const PaperTable& table) {
    size_t before = static_cast<size_t>(table.unalignedColumn - 1);
    if (before == 0) return "before R_T = " + text(table.rtValues.front());
    if (before == table.rtValues.size()) return "after R_T = " + text(table.rtValues.back());
    return "between R_T = " + text(table.rtValues[before - 1]) + " and " + text(table.rtValues[before]);
}

// Rows are C_T and columns R_T, which the entries bear out. Along a row they turn to C as R_T grows, because a driver
// resistance far above the line's leaves only the line's capacitance to matter. Down a column they turn to R as C_T
// grows, because a load far above the line's capacitance leaves only its resistance. Section 2 also gives a two-stage
// pi ladder within 3 % for a usual word line (R_T about 0.1), which part b holds at R_T = 0.1 for every C_T up to 0.2.
//
// The heading is C_T, then 13 tokens that stand one for one over a row's 13 entries. Twelve of them are the R_T
// values and one is the label R_T. The column under that label has no value, so it is kept apart and not guessed at.
void readHeading(PaperTable& table, const std::vector<std::string>& heading, const std::string& where) {
    if (heading.front() != "C_T") throw Error(where + ": heading must begin with C_T, found '" + heading.front() + "'");
    for (size_t position = 1; position < heading.size(); ++position) {
        if (heading[position] == "R_T") {
            if (table.unalignedColumn != 0) throw Error(where + ": heading holds the label R_T twice");
            table.unalignedColumn = static_cast<int>(position);
            continue;
        }
        double value = axisValue(heading[position], where, "heading value");
        if (!table.rtValues.empty() && value <= table.rtValues.back())
            throw Error(where + ": heading value '" + heading[position] + "' is out of order (after " +
                        text(table.rtValues.back()) + ")");
        table.rtValues.push_back(value);
    }
    if (table.unalignedColumn == 0) throw Error(where + ": heading has no R_T label");
    if (table.rtValues.empty()) throw Error(where + ": heading has no R_T values");

    table.notes.push_back("part " + table.part + ": the heading's " + std::to_string(heading.size() - 1) +
                          " tokens after C_T stand one for one over each row's " +
                          std::to_string(heading.size() - 1) + " entries. The labels C_T and R_T are dropped and the " +
                          std::to_string(table.rtValues.size()) + " numbers kept in order as R_T.");
}

// One row: its C_T value, then an entry under every heading token
void readRow(PaperTable& table, const std::vector<std::string>& row, size_t headingSize, int lineNumber,
             const std::string& where) {
    if (row.size() != headingSize)
        throw Error(where + ": row has " + std::to_string(row.size()) + " tokens, expected " +
                    std::to_string(headingSize) + " (its C_T value and " + std::to_string(headingSize - 1) +
                    " entries)");
    double ct = axisValue(row.front(), where, "row value");
    if (!table.ctValues.empty() && ct <= table.ctValues.back())
        throw Error(where + ": row value '" + row.front() + "' is out of order (after " +
                    text(table.ctValues.back()) + ")");
    table.ctValues.push_back(ct);
    table.entries.emplace_back();

    // Sort the entries into the grid and the unaligned column, naming those that are no candidate
    int rowNumber = static_cast<int>(table.ctValues.size());
    for (size_t column = 1; column < row.size(); ++column) {
        const std::string& entry = row[column];
        bool aligned = static_cast<int>(column) != table.unalignedColumn;
        std::string rt;
        if (aligned) {
            rt = "R_T = " + text(table.rtValues[table.entries.back().size()]);
            table.entries.back().push_back(entry);
        } else {
            rt = "the R_T label";
            table.unaligned.push_back(entry);
        }
        if (candidateName(entry).empty())
            table.notes.push_back("part " + table.part + ": entry '" + entry + "' at C_T = " + text(ct) + ", " +
                                  (aligned ? rt : "under " + rt) + " (line " + std::to_string(lineNumber) + ", row " +
                                  std::to_string(rowNumber) + ", column " + std::to_string(column) +
                                  ") names no candidate.");
    }
}

// Name the unaligned column and its entries once a part is complete
void closePart(PaperTable& table, const std::string& path, int lineNumber) {
    if (table.ctValues.empty())
        throw Error(path + ":" + std::to_string(lineNumber) + ": part " + table.part + " ends with no rows");
    std::string down;
    for (const std::string& entry : table.unaligned) down += (down.empty() ? "" : " ") + entry;
    table.notes.insert(table.notes.begin() + 1,
                       "part " + table.part + ": column " + std::to_string(table.unalignedColumn) +
                           ", under the label R_T " + placeOf(table) +
                           ", has no R_T value and is left out of the grid (" + down + " down C_T).");
}

}  // namespace

std::vector<PaperTable> readPaperTables(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot be read");

    enum class Expect { Part, Heading, Row };
    Expect expect = Expect::Part;
    std::vector<PaperTable> tables;
    size_t headingSize = 0;
    std::string line;
    int lineNumber = 0;
    while (std::getline(in, line)) {
        ++lineNumber;
        std::string where = path + ":" + std::to_string(lineNumber);
        if (!line.empty() && line[0] == '#') continue;
        std::vector<std::string> fields = splitWords(line);

        // Close a part at a blank line
        if (fields.empty()) {
            if (expect == Expect::Heading) throw Error(where + ": part " + tables.back().part + " has no heading");
            if (expect == Expect::Row) {
                closePart(tables.back(), path, lineNumber);
                expect = Expect::Part;
            }
            continue;
        }

        // Open a part: "part a 10%", then b
        if (fields.front() == "part") {
            if (expect == Expect::Heading) throw Error(where + ": part " + tables.back().part + " has no heading");
            if (expect == Expect::Row) closePart(tables.back(), path, lineNumber);
            std::string letter = tables.empty() ? "a" : "b";
            if (tables.size() == 2) throw Error(where + ": a third part, only a and b are expected");
            if (fields.size() != 3 || fields[1] != letter)
                throw Error(where + ": expected 'part " + letter + " TOLERANCE%', found '" + line + "'");
            const std::string& percent = fields[2];
            if (percent.back() != '%') throw Error(where + ": tolerance '" + percent + "' must be a percentage");
            PaperTable table;
            table.part = letter;
            table.tolerance = parseNumber(percent.substr(0, percent.size() - 1), where + ": tolerance") / 100.0;
            if (!(table.tolerance > 0.0 && table.tolerance < 1.0))
                throw Error(where + ": tolerance '" + percent + "' must lie between 0% and 100%");
            tables.push_back(table);
            expect = Expect::Heading;
            continue;
        }

        // Heading and rows of the open part
        switch (expect) {
            case Expect::Part:
                throw Error(where + ": expected 'part a' or 'part b' before '" + line + "'");
            case Expect::Heading:
                readHeading(tables.back(), fields, where);
                headingSize = fields.size();
                expect = Expect::Row;
                break;
            case Expect::Row:
                readRow(tables.back(), fields, headingSize, lineNumber, where);
                break;
        }
    }
    if (in.bad()) throw Error(path + ": read failed");
    if (expect == Expect::Heading) throw Error(path + ": part " + tables.back().part + " has no heading");
    if (expect == Expect::Row) closePart(tables.back(), path, lineNumber);
    if (tables.size() != 2)
        throw Error(path + ": expected parts a and b, found " + std::to_string(tables.size()));
    return tables;
}

std::string candidateName(const std::string& recognised) {
    if (recognised == "R" || recognised == "C" || recognised == "N") return recognised;

    // A ladder letter and a stage count from 1, with no leading zero
    if (recognised.size() < 2 || recognised[1] < '1' || recognised[1] > '9') return "";
    std::string stages = recognised.substr(1);
    for (char digit : stages)
        if (!std::isdigit(static_cast<unsigned char>(digit))) return "";
    switch (recognised[0]) {
        case 'P': return "pi" + stages;
        case 'T': return "T" + stages;
        case 'L': return "L" + stages;
        default: return "";
    }
}

}  // namespace dewl::ladder
