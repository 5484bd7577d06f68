#include "sizing.hpp"

#include <chrono>
#include <cstdio>
#include <iostream>

namespace {

const char *usage =
    "usage: sizing [--root DIR] [--out DIR] COMMAND\n"
    "  gmid DEVICE CORNER         gm/ID table, e.g. gmid nmos_lvt tt\n"
    "  inverter FLAVOUR CORNER    inverter delay table, e.g. inverter lvt ss\n"
    "  all                        every table at tt, ss and ff\n";

struct Options {
    std::string root = ".";
    std::string out = "tools/sizing/tables";
    std::vector<std::string> words;
};

Options parse(int argc, char **argv)
{
    Options options;
    for (int index = 1; index < argc; ++index) {
        std::string word = argv[index];
        if (word == "--root" || word == "--out") {
            if (index + 1 >= argc)
                throw SizingError(word + " needs a directory");
            (word == "--root" ? options.root : options.out) = argv[++index];
        } else if (word.rfind("--", 0) == 0) {
            throw SizingError("unknown option " + word);
        } else {
            options.words.push_back(word);
        }
    }
    return options;
}

void write(const Table &table, const std::string &path, std::chrono::steady_clock::time_point start)
{
    table.write(path);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::printf("wrote %s (%zu rows, %.1f s)\n", path.c_str(), table.rows.size(), seconds);
    std::fflush(stdout);
}

void gmid(Spice &spice, const Options &options, const std::string &device, const std::string &corner)
{
    auto start = std::chrono::steady_clock::now();
    Table table = gmid_table(spice, load_corner(options.root, corner), device);
    write(table, options.out + "/gmid_" + device + "_" + corner + ".csv", start);
}

void inverter(Spice &spice, const Options &options, const std::string &flavour, const std::string &corner)
{
    auto start = std::chrono::steady_clock::now();
    Table table = inverter_table(spice, load_corner(options.root, corner), flavour);
    write(table, options.out + "/inv_" + flavour + "_" + corner + ".csv", start);
}

}

int main(int argc, char **argv)
{
    try {
        Options options = parse(argc, argv);
        const auto &words = options.words;
        bool known = (words.size() == 3 && (words[0] == "gmid" || words[0] == "inverter")) ||
                     (words.size() == 1 && words[0] == "all");
        if (!known) {
            std::fputs(usage, stderr);
            return 2;
        }

        // Check the inputs before ngspice starts
        std::string spiceinit = write_spiceinit(options.root);
        if (words[0] != "all") {
            Corner corner = load_corner(options.root, words[2]);
            if (words[0] == "gmid")
                check_device(corner, words[1]);
            else {
                check_device(corner, "nmos_" + words[1]);
                check_device(corner, "pmos_" + words[1]);
            }
        }

        Spice spice(spiceinit);
        if (words[0] == "gmid")
            gmid(spice, options, words[1], words[2]);
        else if (words[0] == "inverter")
            inverter(spice, options, words[1], words[2]);
        else {
            const char *corners[] = {"tt", "ss", "ff"};

            // LVT first, because most blocks size from it
            for (const char *flavour : {"lvt", "slvt", "rvt"})
                for (const char *corner : corners)
                    for (const char *type : {"nmos_", "pmos_"})
                        gmid(spice, options, type + std::string(flavour), corner);
            for (const char *flavour : {"lvt", "slvt", "rvt"})
                for (const char *corner : corners)
                    inverter(spice, options, flavour, corner);
        }
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "sizing: error: %s\n", error.what());
        return 1;
    }
}
