// Library folders
#pragma once

#include <string>
#include <vector>

#include "char/cellfile.hpp"
#include "views/drivers.hpp"

namespace dewl::characterise {

// Files of a library folder
std::string libertyPath(const std::string& folder, const std::string& corner);
std::string cellFilePath(const std::string& folder, const std::string& cell);

// Cells that a run keeps from a folder: one record per file under FOLDER/cells whose cell is not `replaced`, in the
// catalogue's order. A folder holding none of the Liberty, drivers/ and cells/ has none. Each kept
// cell must stand in every file, so a kept cell missing from one, a file missing beside the others, a kept cell of
// another corner or a garbled file is an error naming it. The replaced cells need no model file.
std::vector<CellRecord> readFolder(const std::string& folder, const std::string& corner,
                                   const std::vector<std::string>& replaced = {});

// Cells in the catalogue's order, the fresh ones replacing kept ones of the same name
std::vector<CellRecord> mergeCells(const std::vector<CellRecord>& kept, const std::vector<CellRecord>& fresh);

// What one dewl char run writes into a folder
struct LibraryWrite {
    std::string folder;
    std::string command;                  // for the Liberty's first comment
    LibraryModel library;                 // name, corner, supply and header; its cells are ignored
    std::vector<CellRecord> cells;        // every cell of the folder, in the catalogue's order
    std::vector<std::string> carried;     // cells kept from the folder as they were
    views::DriverFile drivers;            // the driver models fitted in this run
};

// Write the model and driver model files of the cells not carried over, then the receiver files, misses.txt and the
// Liberty of every cell, each atomically
void writeLibrary(const LibraryWrite& write);

// misses.txt: the table intervals that refinement left predicted to miss, worst first by their share of the bound
std::string missReport(const std::vector<CellRecord>& cells);

// Stop with the message for a cell that the library in `folder` lacks. A name with no layout in the kit is an
// unknown cell, and a kit cell missing from dewl's catalogue cannot be characterised. For any other, the message
// names the dewl char command that adds it to the folder, after the signoff extract command when its extracted
// netlist is missing from `netlistDir`.
[[noreturn]] void missingCell(const std::string& role, const std::string& cell, const std::string& folder,
                              const std::string& corner, const std::string& netlistDir = "build/extracted");

// A name with no layout in the kit is an error: "cell: unknown cell 'NAME'"
void requireKitCell(const std::string& cell);

// The worst remaining miss of the cells, or null when none is left
// Predicted miss over its bound; 0 for a miss without a bound
double missRatio(const RemainingMiss& miss);

const RemainingMiss* worstMiss(const std::vector<CellRecord>& cells);

}  // namespace dewl::characterise
