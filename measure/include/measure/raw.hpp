// ==============================================================================
// raw.hpp - ngspice raw file reader
// ==============================================================================
#pragma once

#include <complex>
#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class RawError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One plot of a binary or ASCII raw file. Vector names are matched
// without regard to case, as ngspice lowercases them on write.
class RawFile {
public:
    explicit RawFile(const std::string& path);

    const std::string& path() const { return path_; }
    const std::string& title() const { return title_; }
    const std::string& plotname() const { return plotname_; }
    const std::string& flags() const { return flags_; }
    bool isComplex() const { return complex_; }
    std::size_t points() const { return points_; }
    const std::vector<std::string>& names() const { return names_; }

    bool has(const std::string& name) const;
    const std::vector<double>& real(const std::string& name) const;
    const std::vector<std::complex<double>>& complex(const std::string& name) const;

private:
    std::size_t index(const std::string& name) const;
    [[noreturn]] void fail(const std::string& what) const;
    void parse(const std::string& text);
    void readBinary(const std::string& text, std::size_t offset);
    void readAscii(const std::string& text, std::size_t offset);

    std::string path_;
    std::string title_;
    std::string plotname_;
    std::string flags_;
    bool complex_ = false;
    std::size_t points_ = 0;
    std::vector<std::string> names_;
    std::vector<std::string> types_;
    std::vector<std::vector<double>> real_;
    std::vector<std::vector<std::complex<double>>> complex_data_;
};

}  // namespace measure
