#include "spice.hpp"

#include <ngspice/sharedspice.h>

#include <cstring>
#include <fstream>
#include <regex>

namespace {

Spice *active = nullptr;

int on_output(char *text, int, void *)
{
    if (!active)
        return 0;
    std::string line(text);

    // ngspice prefixes every line with the stream name
    for (const char *prefix : {"stdout ", "stderr "})
        if (line.rfind(prefix, 0) == 0)
            line.erase(0, std::strlen(prefix));
    active->log += line + "\n";
    return 0;
}

int on_status(char *, int, void *) { return 0; }

int on_exit(int status, NG_BOOL, NG_BOOL, int, void *)
{
    if (active)
        active->exit_status = status;
    return 0;
}

int on_thread(NG_BOOL, int, void *) { return 0; }

// The same failure patterns as benches/common/run_spice
const std::regex failure(
    "^error|error:|aborted|interrupted|timestep too small|singular matrix|"
    "no simulations run|unable to find|unknown model|fatal|could not find|"
    "not available or has zero length",
    std::regex::icase);

}

Spice::Spice(const std::string &spiceinit)
{
    if (active)
        throw SizingError("only one ngspice instance a process");
    active = this;
    ngSpice_Init(on_output, on_status, on_exit, nullptr, nullptr, on_thread, nullptr);

    // Run the bench .spiceinit line by line, so the tool and the benches
    // load the same OSDI with the same options.
    std::ifstream init(spiceinit);
    if (!init)
        throw SizingError("cannot read " + spiceinit);
    std::string line;
    while (std::getline(init, line)) {
        if (line.empty() || line[0] == '*' || line[0] == '#')
            continue;
        command(line);
    }
}

Spice::~Spice()
{
    active = nullptr;
}

void Spice::check(const std::string &what)
{
    if (exit_status >= 0)
        throw SizingError("ngspice quit (status " + std::to_string(exit_status) + ") on " + what);

    // Look only at output since the last check
    size_t start = checked_;
    checked_ = log.size();
    size_t end;
    for (size_t begin = start; begin < log.size(); begin = end + 1) {
        end = log.find('\n', begin);
        if (end == std::string::npos)
            end = log.size();
        std::string line = log.substr(begin, end - begin);
        if (std::regex_search(line, failure))
            throw SizingError("ngspice failed on " + what + " in " + title_ + ": " + line);
    }
}

void Spice::load(const std::vector<std::string> &netlist)
{
    clear();
    title_ = netlist.empty() ? "" : netlist.front();
    std::vector<std::vector<char>> storage;
    std::vector<char *> lines;
    for (const auto &text : netlist) {
        storage.emplace_back(text.begin(), text.end());
        storage.back().push_back('\0');
    }
    for (auto &text : storage)
        lines.push_back(text.data());
    lines.push_back(nullptr);

    if (ngSpice_Circ(lines.data()) != 0)
        throw SizingError("ngspice rejected the netlist " + netlist.front());
    check("netlist " + netlist.front());
}

void Spice::command(const std::string &line)
{
    std::vector<char> text(line.begin(), line.end());
    text.push_back('\0');
    if (ngSpice_Command(text.data()) != 0)
        throw SizingError("ngspice rejected the command " + line);
    check(line);
}

std::vector<double> Spice::vector(const std::string &name) const
{
    std::vector<char> text(name.begin(), name.end());
    text.push_back('\0');
    pvector_info info = ngGet_Vec_Info(text.data());
    if (!info || info->v_length <= 0)
        throw SizingError("no vector " + name + " in plot " + ngSpice_CurPlot());
    if (info->v_realdata)
        return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
    throw SizingError("vector " + name + " is complex");
}

// Free the circuit and its plots before the next one
void Spice::clear()
{
    ngSpice_Command(const_cast<char *>("destroy all"));
    ngSpice_Command(const_cast<char *>("remcirc"));
    log.clear();
    checked_ = 0;
}
