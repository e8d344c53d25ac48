// Written views of a net or path
#include "views/written.hpp"

#include "util/files.hpp"
#include "views/sdf.hpp"
#include "views/spef.hpp"
#include "views/verilog.hpp"

namespace dewl::views {

std::vector<std::string> writeViews(const std::string& folder, const Design& design, double tol) {
    std::string base = folder + "/" + design.top;
    std::vector<std::pair<std::string, std::string>> files = {
        {base + ".v", verilogText(design)}, {base + ".spef", spefText(design, tol)}, {base + ".sdf", sdfText(design)}};
    makeFolders(folder);
    std::vector<std::string> paths;
    for (const auto& [path, text] : files) {
        writeFileAtomic(path, text);
        paths.push_back(path);
    }
    return paths;
}

}  // namespace dewl::views
