#pragma once

#include <stdexcept>
#include <string>
#include <vector>

// Failure of a run, a parse or an input file
struct SizingError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// In-process ngspice through libngspice. One instance a process, because
// the library keeps global state.
class Spice {
public:
    explicit Spice(const std::string &spiceinit);
    ~Spice();

    void load(const std::vector<std::string> &netlist);
    void command(const std::string &line);
    std::vector<double> vector(const std::string &name) const;
    void clear();

    std::string log;    // output since the last load
    int exit_status = -1;

private:
    void check(const std::string &what);
    size_t checked_ = 0;
    std::string title_;
};
