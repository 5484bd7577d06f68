#pragma once

#include "spice.hpp"

#include <string>
#include <vector>

struct Corner {
    std::string name;
    std::string header;    // build/sizing/spice/NAME.spice
    std::string models;    // $PDK_ROOT model file the header includes
    double vdd = 0;
    double cfactor = 0;
};

std::string write_spiceinit(const std::string &root);
Corner load_corner(const std::string &root, const std::string &name);
void check_device(const Corner &corner, const std::string &device);

struct Table {
    std::string comment;
    std::vector<std::string> columns;
    std::vector<std::vector<double>> rows;

    void write(const std::string &path) const;
};

Table gmid_table(Spice &spice, const Corner &corner, const std::string &device);
Table inverter_table(Spice &spice, const Corner &corner, const std::string &flavour);

std::string number(double value);
