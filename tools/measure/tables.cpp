#include "measure.hpp"

#include <algorithm>
#include <fstream>
#include <set>

namespace measure {

DataTable parse_data_table(std::istream &input, const std::string &source,
                           const std::vector<std::string> &required)
{
    DataTable table;
    table.source = source;
    std::string line;
    std::size_t number = 0;

    // HEADER
    if (!std::getline(input, line))
        throw Error(source + ": empty file");
    ++number;
    std::vector<std::string> words = split_words(line);
    if (words.empty() || words.front() != "#")
        throw Error(source + ":1: first line must be '# name name ...'");
    table.names.assign(words.begin() + 1, words.end());
    if (table.names.empty())
        throw Error(source + ":1: no column names");
    std::set<std::string> seen;
    for (const std::string &name : table.names) {
        double probe;
        if (read_number(name, probe))
            throw Error(source + ":1: column name '" + name + "' is a number");
        if (!seen.insert(name).second)
            throw Error(source + ":1: column " + name + " appears twice");
    }
    for (const std::string &name : required)
        if (seen.count(name) == 0)
            throw Error(source + ":1: no column " + name);

    // ROWS
    while (std::getline(input, line)) {
        ++number;
        words = split_words(line);
        if (words.empty())
            continue;
        if (input.eof())
            throw Error(source + ":" + std::to_string(number) +
                        ": last row has no line end, so the table was cut short");
        if (words.size() != table.names.size())
            throw Error(source + ":" + std::to_string(number) + ": " + std::to_string(words.size()) +
                        " fields, header names " + std::to_string(table.names.size()));
        std::vector<double> row;
        for (const std::string &word : words) {
            double value;
            if (!read_number(word, value))
                throw Error(source + ":" + std::to_string(number) + ": cannot read '" + word +
                            "' as a number");
            row.push_back(value);
        }
        table.rows.push_back(row);
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (table.rows.empty())
        throw Error(source + ": no rows");
    return table;
}

DataTable read_data_table(const std::string &path, const std::vector<std::string> &required)
{
    std::ifstream input(path);
    if (!input)
        throw Error("cannot open " + path);
    return parse_data_table(input, path, required);
}

std::vector<std::pair<std::string, double>> parse_figures(std::istream &input,
                                                          const std::string &source)
{
    std::vector<std::pair<std::string, double>> figures;
    std::set<std::string> seen;
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        const std::vector<std::string> words = split_words(line);
        if (words.empty() || words.front().front() == '#')
            continue;
        const std::string where = source + ":" + std::to_string(number) + ": ";
        if (input.eof())
            throw Error(where + "last line has no line end, so the file was cut short");
        double value;
        if (words.size() != 3 || words[1] != "=")
            throw Error(where + "not a 'name = value' line");
        if (!read_number(words[2], value))
            throw Error(where + "cannot read '" + words[2] + "' as a number");
        if (!seen.insert(words[0]).second)
            throw Error(where + words[0] + " given twice");
        figures.emplace_back(words[0], value);
    }
    if (input.bad())
        throw Error(source + ": read error");
    if (figures.empty())
        throw Error(source + ": no figures");
    return figures;
}

std::vector<std::pair<std::string, double>> read_figures(const std::string &path)
{
    std::ifstream input(path);
    if (!input)
        throw Error("cannot open " + path);
    return parse_figures(input, path);
}

} // namespace measure
