// Shaped receiver files
#pragma once

#include <map>
#include <string>

#include "model/cell.hpp"

namespace dewl::views {

// What the Liberty's receiver_capacitance cannot hold: the tables of every input pin and edge of one cell under the
// shaped input, with the splits of the ramp and the shape (a shape split of 0 where the cell was characterised
// under ramps alone)
struct ReceiverShapes {
    std::string corner;
    std::string cell;
    std::map<std::string, std::pair<model::ReceiverTable, model::ReceiverTable>> pins;  // pin: rise, fall
};

// receivers/CELL.json in a library folder
std::string receiverFilePath(const std::string& folder, const std::string& cell);

// The text of a receiver file, each table holding its shaped part alone
std::string receiverText(const ReceiverShapes& shapes);

// A missing, garbled or inconsistent file is an error naming it
ReceiverShapes readReceiverShapes(const std::string& path);

// Give a pin's table from the Liberty the splits and shaped part of the file's; a shaped part whose axes do not span
// the table's is an error naming `what`
void addShape(model::ReceiverTable& table, const model::ReceiverTable& shaped, const std::string& what);

}  // namespace dewl::views
