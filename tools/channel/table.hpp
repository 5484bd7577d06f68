// Numeric tables written by ngspice wrdata, and the errors of the channel tools.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

struct ChannelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One column a vector, one row a line. A header line of names is allowed
// (wr_vecnames); every other line must hold exactly the same number of numbers.
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    size_t rows() const { return columns.empty() ? 0 : columns[0].size(); }
};

// Throws ChannelError on a missing file, an unparsed line, a wrong column
// count or fewer than min_rows rows.
Table read_table(const std::string &path, size_t column_count, size_t min_rows = 1);
