// Library folders
#include "char/library.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>

#include "kit/cells.hpp"
#include "kit/cellsize.hpp"
#include "kit/corner.hpp"
#include "util/error.hpp"
#include "util/files.hpp"
#include "util/units.hpp"
#include "views/drivers.hpp"
#include "views/liberty.hpp"
#include "views/receivers.hpp"

namespace dewl::characterise {

namespace {

namespace fs = std::filesystem;

// A cell the catalogue holds, or an error naming where it was met
void requireCatalogued(const std::string& name, const std::string& where) {
    try {
        kit::cell(name);
    } catch (const Error& error) {
        throw Error(where + ": " + error.what());
    }
}

}  // namespace

std::string libertyPath(const std::string& folder, const std::string& corner) {
    return folder + "/dewl_lpflow_" + corner + ".lib";
}

std::string cellFilePath(const std::string& folder, const std::string& cell) {
    return folder + "/cells/" + cell + ".json";
}

std::vector<CellRecord> readFolder(const std::string& folder, const std::string& cornerName,
                                   const std::vector<std::string>& replaced) {
    const kit::Corner& corner = kit::corner(cornerName);
    std::string liberty = libertyPath(folder, corner.name);
    std::string models = folder + "/cells";
    std::string drivers = folder + "/drivers";
    std::error_code code;
    bool hasModels = fs::is_directory(models, code);
    if (!fs::exists(liberty, code) && !fs::exists(drivers, code) && !hasModels) return {};

    // Read every model file, each of this corner
    std::vector<CellRecord> records;
    std::set<std::string> modelNames;
    if (hasModels) {
        std::vector<std::string> paths;
        for (const auto& entry : fs::directory_iterator(models))
            if (entry.path().extension() == ".json") paths.push_back(entry.path().string());
        std::sort(paths.begin(), paths.end());
        for (const std::string& path : paths) {
            std::string stem = fs::path(path).stem().string();
            if (std::find(replaced.begin(), replaced.end(), stem) != replaced.end()) continue;
            CellRecord record = readCellFile(path);
            if (record.model.name != stem) throw Error(path + ": holds cell " + record.model.name + ", not " + stem);
            if (record.corner != corner.name)
                throw Error(path + ": " + stem + " was characterised at corner " + record.corner + ", not " +
                            corner.name);
            if (record.vdd != corner.vdd || record.temperature != corner.temperature)
                throw Error(path + ": " + stem + " was characterised at " + fixed(record.vdd, 2) + " V and " +
                            fixed(record.temperature, 1) + " C, not at corner " + corner.name + "'s " +
                            fixed(corner.vdd, 2) + " V and " + fixed(corner.temperature, 1) + " C");
            requireCatalogued(stem, path);
            modelNames.insert(stem);
            records.push_back(record);
        }
    }

    // Every file of the folder must name the same cells
    if (!fs::exists(liberty, code))
        throw Error(folder + ": " + fs::path(liberty).filename().string() + " is missing beside the library's other files");
    std::set<std::string> libertyNames;
    for (const auto& [name, pins] : views::readLibertyPins(liberty)) libertyNames.insert(name);
    std::set<std::string> driverNames;
    if (fs::is_directory(drivers, code))
        for (const auto& entry : fs::directory_iterator(drivers))
            if (entry.path().extension() == ".bin") driverNames.insert(entry.path().stem().string());
    auto isReplaced = [&](const std::string& name) {
        return std::find(replaced.begin(), replaced.end(), name) != replaced.end();
    };
    for (const std::string& name : libertyNames)
        if (!modelNames.count(name) && !isReplaced(name))
            throw Error(liberty + " holds " + name + ", but its model " + cellFilePath(folder, name) + " is missing");
    for (const std::string& name : driverNames)
        if (!modelNames.count(name) && !isReplaced(name))
            throw Error(views::driverFilePath(folder, name) + " is there, but the model " + cellFilePath(folder, name) +
                        " is missing");
    for (const std::string& name : modelNames) {
        if (!libertyNames.count(name)) throw Error(cellFilePath(folder, name) + ": " + name + " is not in " + liberty);
        std::string path = views::driverFilePath(folder, name);
        if (!driverNames.count(name)) throw Error(cellFilePath(folder, name) + ": " + name + "'s driver model " + path +
                                                  " is missing");
        views::DriverCell cell = views::readDriverCell(path);
        if (cell.cell != name) throw Error(path + ": holds cell " + cell.cell + ", not " + name);
        if (cell.corner != corner.name)
            throw Error(path + ": " + name + " was fitted at corner " + cell.corner + ", not " + corner.name);
    }

    std::sort(records.begin(), records.end(), [](const CellRecord& a, const CellRecord& b) {
        return kit::listedBefore(a.model.name, b.model.name);
    });
    return records;
}

std::vector<CellRecord> mergeCells(const std::vector<CellRecord>& kept, const std::vector<CellRecord>& fresh) {
    std::map<std::string, const CellRecord*> byName;
    for (const CellRecord& record : kept) byName[record.model.name] = &record;
    for (const CellRecord& record : fresh) byName[record.model.name] = &record;
    std::vector<CellRecord> merged;
    for (const auto& [name, record] : byName) {
        requireCatalogued(name, "library");
        merged.push_back(*record);
    }
    std::sort(merged.begin(), merged.end(), [](const CellRecord& a, const CellRecord& b) {
        return kit::listedBefore(a.model.name, b.model.name);
    });
    return merged;
}

void writeLibrary(const LibraryWrite& write) {
    LibraryModel library = write.library;
    library.cells.clear();
    for (const CellRecord& record : write.cells) library.cells.push_back(record.model);
    std::set<std::string> carried(write.carried.begin(), write.carried.end());

    // Make every text first, so a failure leaves the folder as it was
    std::vector<std::pair<std::string, std::string>> files;
    for (const CellRecord& record : write.cells)
        if (!carried.count(record.model.name))
            files.push_back({cellFilePath(write.folder, record.model.name), cellJson(record)});
    for (const views::DriverCell& cell : views::driverCells(write.drivers)) {
        if (carried.count(cell.cell)) throw Error(cell.cell + " is both carried over and fitted");
        files.push_back({views::driverFilePath(write.folder, cell.cell), views::driverCellBytes(cell)});
    }
    for (const CellRecord& record : write.cells) {
        bool fitted = false;
        for (const views::DriverEntry& entry : write.drivers.entries)
            fitted = fitted || entry.table.cell == record.model.name;
        if (!carried.count(record.model.name) && !fitted)
            throw Error(record.model.name + ": characterised, but no driver model was fitted");
    }
    for (const CellRecord& record : write.cells) {
        views::ReceiverShapes shapes{library.corner, record.model.name, {}};
        for (const auto& [pin, capacitance] : record.model.pins)
            shapes.pins[pin] = {capacitance.receiverRise, capacitance.receiverFall};
        files.push_back({views::receiverFilePath(write.folder, record.model.name), views::receiverText(shapes)});
    }
    files.push_back({write.folder + "/misses.txt", missReport(write.cells)});
    files.push_back({libertyPath(write.folder, library.corner),
                     views::libertyText(library, write.command, write.carried)});
    makeFolders(write.folder + "/drivers");
    makeFolders(write.folder + "/cells");
    makeFolders(write.folder + "/receivers");
    for (const auto& [path, text] : files) writeFileAtomic(path, text);
}

std::string missReport(const std::vector<CellRecord>& cells) {
    std::vector<RemainingMiss> misses;
    for (const CellRecord& record : cells) misses.insert(misses.end(), record.misses.begin(), record.misses.end());
    std::stable_sort(misses.begin(), misses.end(),
                     [](const RemainingMiss& a, const RemainingMiss& b) { return missRatio(a) > missRatio(b); });
    std::string text = "# Table intervals that refinement left predicted to miss bilinear interpolation by more than "
                       "1 % or 0.5 ps, worst first\n";
    text += "# " + std::to_string(misses.size()) + " intervals in " + std::to_string(cells.size()) + " cells\n";
    for (const RemainingMiss& miss : misses)
        text += miss.cell + " " + miss.arc + " " + miss.table + " " + miss.interval + ": predicted " +
                fixed(miss.predicted * 1e12, 3) + " ps against " + fixed(miss.tolerance * 1e12, 3) + " ps, " +
                fixed(missRatio(miss), 2) + " times\n";
    return text;
}

void requireKitCell(const std::string& cell) {
    if (!kit::hasMacro(kit::cellLefPath(), cell)) throw Error("cell: unknown cell '" + cell + "'");
}

void missingCell(const std::string& role, const std::string& cell, const std::string& folder,
                 const std::string& corner, const std::string& netlistDir) {
    requireKitCell(cell);
    std::string reason = kit::refusal(cell);
    if (!reason.empty())
        throw Error(role + ": " + cell + " is a kit cell, but it is not characterised in " + folder +
                    ", and dewl char cannot characterise it, because " + reason +
                    ", so dewl's cell catalogue leaves it out");

    std::string add = "`build/dewl char --cells " + cell + " --corner " + corner + " --out " + folder + "`";
    std::error_code code;
    if (!fs::exists(netlistDir + "/" + cell + ".spice", code))
        throw Error(role + ": " + cell + " is not characterised in " + folder + "; extract its layout with " +
                    "`signoff extract signoff/dewl.toml " + cell + "` and add it with " + add);
    throw Error(role + ": " + cell + " is not characterised in " + folder + "; add it with " + add);
}

double missRatio(const RemainingMiss& miss) { return miss.tolerance > 0.0 ? miss.predicted / miss.tolerance : 0.0; }

const RemainingMiss* worstMiss(const std::vector<CellRecord>& cells) {
    const RemainingMiss* worst = nullptr;
    for (const CellRecord& record : cells)
        for (const RemainingMiss& miss : record.misses)
            if (!worst || missRatio(miss) > missRatio(*worst)) worst = &miss;
    return worst;
}

}  // namespace dewl::characterise
