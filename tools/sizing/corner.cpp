#include "sizing.hpp"

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>

#include <unistd.h>

namespace {

// Corners of the specification
struct CornerRow {
    const char *name;
    const char *models;    // file under $PDK_ROOT/asap7/models/ngspice
    double temperature;
    double vdd;
    double rfactor;
    double cfactor;
};

const CornerRow corners[] = {
    {"tt", "7nm_TT.pm", 25, 0.70, 1.0, 1.0},
    {"ss", "7nm_SS.pm", 105, 0.665, 1.2, 1.2},
    {"ff", "7nm_FF.pm", -10, 0.735, 0.8, 0.8},
};

std::string pdk_root()
{
    const char *value = std::getenv("PDK_ROOT");
    if (!value || !*value)
        throw SizingError("PDK_ROOT is not set");
    return value;
}

// Write through a temporary file, so a second run never reads half a file
void write_file(const std::string &path, const std::string &text)
{
    std::error_code error;
    std::filesystem::create_directories(std::filesystem::path(path).parent_path(), error);
    std::string temporary = path + "." + std::to_string(getpid());
    {
        std::ofstream file(temporary);
        file << text;
        if (!file)
            throw SizingError("cannot write " + temporary);
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0)
        throw SizingError("cannot rename " + temporary + " to " + path);
}

}

std::string write_spiceinit(const std::string &root)
{
    std::string template_path = root + "/benches/common/spiceinit";
    std::ifstream file(template_path);
    if (!file)
        throw SizingError("no .spiceinit template " + template_path);

    std::string osdi = pdk_root() + "/asap7/models/osdi/bsimcmg.osdi";
    if (!std::ifstream(osdi))
        throw SizingError("no OSDI file " + osdi);

    // The same substitution as benches/common/run_spice
    std::string text, line;
    bool found = false;
    while (std::getline(file, line)) {
        if (line.rfind("osdi ", 0) == 0) {
            line = "osdi " + osdi;
            found = true;
        }
        text += line + "\n";
    }
    if (!found)
        throw SizingError(template_path + " has no osdi line");

    std::string path = root + "/build/sizing/spice/.spiceinit";
    write_file(path, text);
    return path;
}

Corner load_corner(const std::string &root, const std::string &name)
{
    const CornerRow *row = nullptr;
    for (const auto &candidate : corners)
        if (name == candidate.name)
            row = &candidate;
    if (!row)
        throw SizingError("no corner " + name + " (tt, ss or ff)");

    Corner corner;
    corner.name = name;
    corner.models = pdk_root() + "/asap7/models/ngspice/" + row->models;
    corner.vdd = row->vdd;
    corner.cfactor = row->cfactor;
    if (!std::ifstream(corner.models))
        throw SizingError("model file " + corner.models + " for corner " + name + " is missing");

    // Every deck includes this header, written under build/
    corner.header = root + "/build/sizing/spice/" + name + ".spice";
    write_file(corner.header, "* " + name + "\n" +
                                  ".include " + corner.models + "\n" +
                                  ".temp " + number(row->temperature) + "\n" +
                                  ".param vdd=" + number(row->vdd) + "\n" +
                                  ".param rfactor=" + number(row->rfactor) + "\n" +
                                  ".param cfactor=" + number(row->cfactor) + "\n");
    return corner;
}

// A device must be a model of the corner's own file, so a name from
// another kit stops here rather than inside ngspice.
void check_device(const Corner &corner, const std::string &device)
{
    const std::regex name(R"(^(nmos|pmos)_(lvt|rvt|slvt)$)");
    if (!std::regex_match(device, name))
        throw SizingError("device " + device + " is not an ASAP7 transistor (nmos_lvt, pmos_slvt, ...)");

    std::ifstream file(corner.models);
    const std::regex model(R"(^\s*\.model\s+)" + device + R"(\s)", std::regex::icase);
    std::string line;
    while (std::getline(file, line))
        if (std::regex_search(line, model))
            return;
    throw SizingError("device " + device + " has no model in " + corner.models);
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.5g", value);
    return text;
}

void Table::write(const std::string &path) const
{
    // Write a temporary file first, so a failed run leaves the old table
    std::string temporary = path + ".part";
    {
        std::ofstream file(temporary);
        if (!file)
            throw SizingError("cannot write " + temporary);
        file << "# " << comment << "\n";
        for (size_t column = 0; column < columns.size(); ++column)
            file << (column ? "," : "") << columns[column];
        file << "\n";
        for (const auto &row : rows) {
            for (size_t column = 0; column < row.size(); ++column)
                file << (column ? "," : "") << number(row[column]);
            file << "\n";
        }
        if (!file)
            throw SizingError("write failed on " + temporary);
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0)
        throw SizingError("cannot rename " + temporary + " to " + path);
}
