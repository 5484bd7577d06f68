#include "sizing.hpp"

#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>

Corner load_corner(const std::string &root, const std::string &name)
{
    Corner corner;
    corner.name = name;
    corner.header = root + "/benches/common/" + name + ".spice";

    std::ifstream file(corner.header);
    if (!file)
        throw SizingError("no corner file " + corner.header + " (corner " + name + ")");

    const std::regex include(R"(^\s*\.include\s+(\S+))", std::regex::icase);
    const std::regex param(R"(^\s*\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)\s*$)", std::regex::icase);
    std::string line;
    std::smatch match;
    while (std::getline(file, line)) {
        if (std::regex_search(line, match, include))
            corner.models = match[1];
        else if (std::regex_search(line, match, param)) {
            if (match[1] == "vdd")
                corner.vdd = std::stod(match[2]);
            else if (match[1] == "cfactor")
                corner.cfactor = std::stod(match[2]);
        }
    }

    if (corner.models.empty())
        throw SizingError(corner.header + " includes no model file");
    if (!(corner.vdd > 0))
        throw SizingError(corner.header + " sets no .param vdd");
    if (!(corner.cfactor > 0))
        throw SizingError(corner.header + " sets no .param cfactor");
    if (!std::ifstream(corner.models))
        throw SizingError("model file " + corner.models + " from " + corner.header + " is missing");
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
