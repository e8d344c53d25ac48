// File helpers
#include "util/files.hpp"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include "util/error.hpp"

namespace dewl {

std::string readFile(const std::string& path) {
    std::FILE* file = std::fopen(path.c_str(), "rb");
    if (!file) throw Error(path + ": cannot be read");

    // Read at the size the file gives, then on in blocks for a file that grows or tells no size
    std::string text;
    std::error_code code;
    auto size = std::filesystem::file_size(path, code);
    if (!code && size > 0) {
        text.resize(size);
        text.resize(std::fread(text.data(), 1, size, file));
    }
    char block[1 << 16];
    size_t got;
    while ((got = std::fread(block, 1, sizeof block, file)) > 0) text.append(block, got);
    bool failed = std::ferror(file) != 0;
    std::fclose(file);
    if (failed) throw Error(path + ": read failed");
    return text;
}

void writeFileAtomic(const std::string& path, const std::string& text) {
    std::filesystem::path target(path);
    if (target.has_parent_path()) makeFolders(target.parent_path().string());
    std::string temporary = path + ".tmp" + std::to_string(::getpid());
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) throw Error(path + ": cannot be written");
        out << text;
        out.flush();
        if (!out) {
            std::remove(temporary.c_str());
            throw Error(path + ": write failed");
        }
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        std::remove(temporary.c_str());
        throw Error(path + ": cannot be renamed into place");
    }
}

void makeFolders(const std::string& path) {
    std::error_code code;
    std::filesystem::create_directories(path, code);
    if (code) throw Error(path + ": cannot make folder (" + code.message() + ")");
}

}  // namespace dewl
