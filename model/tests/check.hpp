// ----------------------------------------------------------------------------
// check.hpp   Pass and fail counting for the model's tests
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void expect(bool condition, const std::string& what) {
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline void near(double value, double expected, double tolerance, const std::string& what) {
    std::ostringstream text;
    text << what << ": " << value << " against " << expected << " +- " << tolerance;
    expect(std::fabs(value - expected) <= tolerance, text.str());
}

inline int finish() {
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}

inline std::vector<std::string> read_lines(const std::string& path) {
    std::ifstream in(path);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    return lines;
}

inline void write_lines(const std::string& path, const std::vector<std::string>& lines) {
    std::ofstream out(path);
    for (const auto& line : lines) out << line << "\n";
}

}  // namespace check
