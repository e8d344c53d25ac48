// Driver model files
#include "views/drivers.hpp"

#include <cstdint>
#include <cstring>
#include <map>

#include "util/error.hpp"
#include "util/files.hpp"

namespace dewl::views {

namespace {

const std::string magic = "dewl driver model\n";
constexpr uint32_t version = 3;
constexpr uint32_t byteOrder = 0x01020304;

// Guard against silent corruption as well as a cut file: FNV-1a over 8-byte words, then the bytes left over
uint64_t checksum(const char* data, size_t size) {
    uint64_t hash = 14695981039346656037ull;
    size_t words = size / 8;
    for (size_t k = 0; k < words; ++k) {
        uint64_t word;
        std::memcpy(&word, data + 8 * k, 8);
        hash ^= word;
        hash *= 1099511628211ull;
    }
    for (size_t k = 8 * words; k < size; ++k) {
        hash ^= static_cast<unsigned char>(data[k]);
        hash *= 1099511628211ull;
    }
    return hash;
}

std::vector<double> scaled(const std::vector<double>& values, double scale) {
    std::vector<double> result;
    result.reserve(values.size());
    for (double value : values) result.push_back(value * scale);
    return result;
}

class Writer {
public:
    template <typename T>
    void raw(T value) {
        text_.append(reinterpret_cast<const char*>(&value), sizeof value);
    }
    void count(size_t value) { raw<uint64_t>(value); }
    void word(const std::string& value) {
        count(value.size());
        text_ += value;
    }
    void number(double value) { raw(value); }
    void numbers(const std::vector<double>& values) {
        count(values.size());
        text_.append(reinterpret_cast<const char*>(values.data()), values.size() * sizeof(double));
    }
    void rows(const std::vector<std::vector<double>>& values) {
        count(values.size());
        for (const auto& row : values) numbers(row);
    }
    std::string& text() { return text_; }

private:
    std::string text_;
};

class Reader {
public:
    Reader(const std::string& text, size_t end, const std::string& path) : text_(text), end_(end), path_(path) {}

    template <typename T>
    T raw() {
        need(sizeof(T));
        T value;
        std::memcpy(&value, text_.data() + position_, sizeof value);
        position_ += sizeof value;
        return value;
    }
    size_t count() {
        uint64_t value = raw<uint64_t>();
        if (value > end_) fail("a count past the file's end");
        return static_cast<size_t>(value);
    }
    std::string word() {
        size_t size = count();
        need(size);
        std::string value = text_.substr(position_, size);
        position_ += size;
        return value;
    }
    double number() { return raw<double>(); }
    std::vector<double> numbers() {
        size_t size = count();
        need(size * sizeof(double));
        std::vector<double> values(size);
        std::memcpy(values.data(), text_.data() + position_, size * sizeof(double));
        position_ += size * sizeof(double);
        return values;
    }
    std::vector<std::vector<double>> rows() {
        std::vector<std::vector<double>> values(count());
        for (auto& row : values) row = numbers();
        return values;
    }
    bool flag() {
        uint8_t value = raw<uint8_t>();
        if (value > 1) fail("a flag that is neither 0 nor 1");
        return value == 1;
    }
    void skip(size_t size) {
        need(size);
        position_ += size;
    }
    bool done() const { return position_ == end_; }
    [[noreturn]] void fail(const std::string& what) const { throw Error(path_ + ": garbled driver model file, " + what); }

private:
    const std::string& text_;
    size_t end_;
    std::string path_;
    size_t position_ = 0;

    void need(size_t size) {
        if (size > end_ - position_) fail("cut short");
    }
};

void writeTable(Writer& out, const model::DriverTable& table) {
    out.word(table.relatedPin);
    out.word(table.pin);
    out.raw<uint8_t>(table.inputRising);
    out.raw<uint8_t>(table.outputRising);
    out.numbers(scaled(table.slews, 1e9));
    out.numbers(scaled(table.loads, 1e12));
    out.numbers(scaled(table.resistance, 1e-3));
    out.number(table.matchLevel);
    out.numbers(scaled(table.wireResistances, 1e-3));
    out.number(table.wireLimit * 1e-3);
    out.numbers(scaled(table.wireRatios, 1e-15));
    out.rows(table.resistanceScale);
    out.rows(table.matchLevels);
    for (const auto& row : table.sources) {
        for (const model::Source& source : row) {
            out.numbers(scaled(source.t, 1e9));
            out.numbers(source.v);
        }
    }
    for (const auto& row : table.waveforms)
        for (const model::Waveform& waveform : row) out.numbers(waveform.times);
    out.number(table.rampTail);
    out.numbers(table.shapes);
    out.numbers(scaled(table.shapedSlews, 1e9));
    out.numbers(scaled(table.shapedLoads, 1e12));
    for (const auto& grid : table.shapedWaveforms)
        for (const auto& row : grid)
            for (const model::Waveform& waveform : row) out.numbers(scaled(waveform.times, 1e9));
    out.number(table.startShare);
    out.numbers(scaled(table.startSlews, 1e9));
    out.numbers(scaled(table.startLoads, 1e12));
    out.numbers(scaled(table.startReleases, 1e9));
    for (const auto& row : table.persistence)
        for (const std::vector<double>& point : row) out.numbers(point);
}

model::DriverTable readTable(Reader& in, const std::string& cell, const std::string& path) {
    model::DriverTable table;
    table.cell = cell;
    table.relatedPin = in.word();
    table.pin = in.word();
    table.inputRising = in.flag();
    table.outputRising = in.flag();
    std::string what = path + ": " + cell + " " + table.relatedPin + " " + (table.inputRising ? "rise" : "fall");
    table.slews = scaled(in.numbers(), 1e-9);
    table.loads = scaled(in.numbers(), 1e-12);

    // The one place R_T turns from kilohms into ohms
    table.resistance = scaled(in.numbers(), 1e3);
    table.matchLevel = in.number();
    table.wireResistances = scaled(in.numbers(), 1e3);
    table.wireLimit = in.number() * 1e3;
    table.wireRatios = scaled(in.numbers(), 1e15);
    table.resistanceScale = in.rows();
    table.matchLevels = in.rows();

    // Sources and their lumped waveforms, one per grid point
    table.sources.assign(table.slews.size(), std::vector<model::Source>(table.loads.size()));
    for (auto& row : table.sources) {
        for (model::Source& source : row) {
            source.t = scaled(in.numbers(), 1e-9);
            source.v = in.numbers();
            if (source.t.size() != source.v.size() || source.t.empty())
                throw Error(what + ": a source's times and values differ in count");
        }
    }
    table.waveforms.assign(table.slews.size(), std::vector<model::Waveform>(table.loads.size()));
    for (auto& row : table.waveforms) {
        for (model::Waveform& waveform : row) {
            waveform.levels = model::waveformLevels();
            waveform.times = in.numbers();
            if (waveform.times.size() != waveform.levels.size())
                throw Error(what + ": a lumped waveform does not have one time per level");
        }
    }

    // Shaped-input waveforms, as crossing times at the lumped levels
    table.rampTail = in.number();
    table.shapes = in.numbers();
    table.shapedSlews = scaled(in.numbers(), 1e-9);
    table.shapedLoads = scaled(in.numbers(), 1e-12);
    table.shapedWaveforms.assign(table.shapes.size(),
                                 std::vector<std::vector<model::Waveform>>(
                                     table.shapedSlews.size(), std::vector<model::Waveform>(table.shapedLoads.size())));
    for (auto& grid : table.shapedWaveforms) {
        for (auto& row : grid) {
            for (model::Waveform& waveform : row) {
                waveform.levels = model::waveformLevels();
                waveform.times = scaled(in.numbers(), 1e-9);
                if (waveform.times.size() != waveform.levels.size())
                    throw Error(what + ": a shaped-input waveform does not have one time per level");
            }
        }
    }

    // Starts short of the rail, as the share of the start's deficit left at each kept level
    table.startShare = in.number();
    table.startSlews = scaled(in.numbers(), 1e-9);
    table.startLoads = scaled(in.numbers(), 1e-12);
    table.startReleases = scaled(in.numbers(), 1e-9);
    table.persistence.assign(table.startSlews.size(), std::vector<std::vector<double>>(table.startLoads.size()));
    for (auto& row : table.persistence)
        for (std::vector<double>& point : row) point = in.numbers();
    model::checkTable(table, what);
    return table;
}

}  // namespace

std::string driverFilePath(const std::string& folder, const std::string& cell) {
    return folder + "/drivers/" + cell + ".bin";
}

std::string driverCellBytes(const DriverCell& cell) {
    Writer out;
    out.text() = magic;
    out.raw(version);
    out.raw(byteOrder);
    out.word(cell.corner);
    out.number(cell.vdd);
    out.word(cell.cell);
    out.count(cell.arcs.size());
    for (const model::DriverTable& arc : cell.arcs) {
        std::string what = "driver model of " + cell.cell + " " + arc.relatedPin;
        if (arc.cell != cell.cell) throw Error(what + ": the arc belongs to " + arc.cell);
        model::checkTable(arc, what);

        // Work the lumped waveforms out from the sources as a reader would see them, in SI units from ns
        model::DriverTable stored = arc;
        for (auto& row : stored.sources)
            for (model::Source& source : row) source.t = scaled(scaled(source.t, 1e9), 1e-9);
        stored.resistance = scaled(scaled(stored.resistance, 1e-3), 1e3);
        stored.loads = scaled(scaled(stored.loads, 1e12), 1e-12);
        model::recoverWaveforms(stored);
        stored.sources = arc.sources;
        stored.resistance = arc.resistance;
        stored.loads = arc.loads;
        writeTable(out, stored);
    }
    uint64_t sum = checksum(out.text().data(), out.text().size());
    out.raw(sum);
    return out.text();
}

std::vector<DriverCell> driverCells(const DriverFile& file) {
    std::vector<DriverCell> cells;
    std::map<std::string, size_t> index;
    for (const DriverEntry& entry : file.entries) {
        const std::string& name = entry.table.cell;
        if (!index.count(name)) {
            index[name] = cells.size();
            cells.push_back({file.corner, file.vdd, name, {}});
        }
        cells[index[name]].arcs.push_back(entry.table);
    }
    return cells;
}

uint64_t driverChecksum(const std::string& bytes) { return checksum(bytes.data(), bytes.size()); }

void writeDriverCell(const std::string& path, const DriverCell& cell) { writeFileAtomic(path, driverCellBytes(cell)); }

DriverCell readDriverCell(const std::string& path) {
    std::string text = readFile(path);
    if (text.compare(0, magic.size(), magic) != 0) throw Error(path + ": not a dewl driver model file");
    if (text.size() < magic.size() + 2 * sizeof(uint32_t) + sizeof(uint64_t))
        throw Error(path + ": garbled driver model file, cut short");
    size_t end = text.size() - sizeof(uint64_t);
    uint64_t stored;
    std::memcpy(&stored, text.data() + end, sizeof stored);
    if (stored != checksum(text.data(), end)) throw Error(path + ": garbled driver model file, its checksum differs");

    Reader in(text, end, path);
    in.skip(magic.size());
    if (in.raw<uint32_t>() != version) throw Error(path + ": driver model file of another version; characterise again");
    if (in.raw<uint32_t>() != byteOrder) throw Error(path + ": driver model file written with another byte order");
    DriverCell cell;
    cell.corner = in.word();
    cell.vdd = in.number();
    cell.cell = in.word();
    size_t arcs = in.count();
    for (size_t a = 0; a < arcs; ++a) cell.arcs.push_back(readTable(in, cell.cell, path));
    if (!in.done()) in.fail("bytes after the last arc");
    if (cell.arcs.empty()) throw Error(path + ": no driver arcs");
    return cell;
}

}  // namespace dewl::views
