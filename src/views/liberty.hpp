// Liberty writer and pin reader
#pragma once

#include <map>
#include <string>
#include <vector>

#include "model/cell.hpp"

namespace dewl::views {

// Library text; 'command' goes into the first comment as the command that made it, with the cells it carried over
// from the library already in its folder
std::string libertyText(const model::LibraryModel& library, const std::string& command,
                        const std::vector<std::string>& carried = {});

// Write atomically; nothing is left behind on an error
void writeLiberty(const std::string& path, const model::LibraryModel& library, const std::string& command,
                  const std::vector<std::string>& carried = {});

// Pin capacitances in farads; a value the pin does not carry is 0
struct LibertyPin {
    std::string direction;
    double capacitance = 0.0;
    double riseCapacitance = 0.0;
    double fallCapacitance = 0.0;
    double maxCapacitance = 0.0;
    model::ReceiverTable receiverRise;   // empty when the pin has no receiver_capacitance group
    model::ReceiverTable receiverFall;
};

// cell -> pin -> capacitances, of the cells in `only` (every cell when it is empty; the others are skipped unread);
// a missing or garbled file, or a receiver_capacitance group without all four tables, is an error naming it
std::map<std::string, std::map<std::string, LibertyPin>> readLibertyPins(const std::string& path,
                                                                      const std::vector<std::string>& only = {});

}  // namespace dewl::views
