// Structural Verilog writer
#include "views/verilog.hpp"

#include <sstream>

namespace dewl::views {

std::string verilogText(const Design& design) {
    checkDesign(design);
    std::ostringstream out;

    // Ports and nets
    out << "// " << design.top << ", written by " << design.program << "\n";
    out << "module " << design.top << " (in";
    for (const std::string& port : design.outputs) out << ", " << port;
    out << ");\n  input in;\n";
    for (const std::string& port : design.outputs) out << "  output " << port << ";\n";
    for (const Wire& wire : design.wires) out << "  wire " << wire.name << ";\n";
    out << "\n";

    // Instances, tied inputs after the timed one
    for (const Instance& item : design.instances) {
        out << "  " << item.cell << " " << item.name << " (." << item.input << "(" << item.inputNet << ")";
        for (const auto& [pin, level] : item.ties) out << ", ." << pin << "(1'b" << level << ")";
        out << ", ." << item.output << "(" << item.outputNet << "));\n";
    }
    out << "endmodule\n";
    return out.str();
}

}  // namespace dewl::views
