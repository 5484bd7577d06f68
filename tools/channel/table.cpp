#include "table.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

bool parse_number(const std::string &word, double &value)
{
    const char *begin = word.c_str();
    char *end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno == 0 && std::isfinite(value);
}

}

Table read_table(const std::string &path, size_t column_count, size_t min_rows)
{
    std::ifstream in(path);
    if (!in)
        throw ChannelError("cannot read " + path);

    Table table;
    table.columns.resize(column_count);
    std::string line;
    size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> fields;
        std::string word;
        while (words >> word)
            fields.push_back(word);
        if (fields.empty())
            continue;

        std::vector<double> values;
        for (const auto &field : fields) {
            double value;
            if (!parse_number(field, value))
                break;
            values.push_back(value);
        }

        // Only the first non-empty line may be a header of names
        if (values.empty() && table.names.empty() && table.rows() == 0) {
            table.names = fields;
            if (fields.size() != column_count)
                throw ChannelError(path + ":" + std::to_string(number) + ": header has " +
                                   std::to_string(fields.size()) + " names, expected " +
                                   std::to_string(column_count));
            continue;
        }
        if (values.size() != fields.size())
            throw ChannelError(path + ":" + std::to_string(number) + ": unparsed field '" +
                               fields[values.size()] + "'");
        if (values.size() != column_count)
            throw ChannelError(path + ":" + std::to_string(number) + ": " +
                               std::to_string(values.size()) + " columns, expected " +
                               std::to_string(column_count));
        for (size_t c = 0; c < column_count; ++c)
            table.columns[c].push_back(values[c]);
    }
    if (table.rows() < min_rows)
        throw ChannelError(path + ": " + std::to_string(table.rows()) + " rows, expected at least " +
                           std::to_string(min_rows));
    return table;
}
