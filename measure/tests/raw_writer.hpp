// ==============================================================================
// raw_writer.hpp - ngspice style raw files for tests
// ==============================================================================
#pragma once

#include <complex>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <string>
#include <vector>

namespace rawfile {

struct Column {
    std::string name;
    std::string type;
    std::vector<std::complex<double>> data;
};

inline Column real(const std::string& name, const std::string& type,
                   const std::vector<double>& values)
{
    Column column{name, type, {}};
    for (const double v : values)
        column.data.emplace_back(v, 0.0);
    return column;
}

// Same layout as ngspice 45 writes with filetype binary or ascii
inline void write(const std::string& path, const std::string& plotname,
                  const std::vector<Column>& columns, bool binary, bool complex)
{
    const std::size_t points = columns.front().data.size();
    std::string text = "Title: * measure test\n"
                       "Date: unknown\n"
                       "Plotname: " + plotname + "\n"
                       "Flags: " + std::string(complex ? "complex" : "real") + "\n"
                       "No. Variables: " + std::to_string(columns.size()) + "\n"
                       "No. Points: " + std::to_string(points) + "\n"
                       "Variables:\n";
    for (std::size_t i = 0; i < columns.size(); ++i)
        text += "\t" + std::to_string(i) + "\t" + columns[i].name + "\t" + columns[i].type + "\n";
    text += binary ? "Binary:\n" : "Values:\n";

    char number[64];
    for (std::size_t p = 0; p < points; ++p) {
        if (!binary)
            text += " " + std::to_string(p);
        for (const auto& column : columns) {
            const double parts[2] = {column.data[p].real(), column.data[p].imag()};
            if (binary) {
                text.append(reinterpret_cast<const char*>(parts),
                            (complex ? 2 : 1) * sizeof(double));
            } else if (complex) {
                std::snprintf(number, sizeof number, "\t%.15e,%.15e\n", parts[0], parts[1]);
                text += number;
            } else {
                std::snprintf(number, sizeof number, "\t%.15e\n", parts[0]);
                text += number;
            }
        }
        if (!binary)
            text += "\n";
    }

    std::ofstream out(path, std::ios::binary);
    out << text;
}

}  // namespace rawfile
