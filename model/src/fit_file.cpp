// ----------------------------------------------------------------------------
// fit_file.cpp   Strict reader of the corner fit file
// ----------------------------------------------------------------------------
#include "fit_file.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace kr {

namespace {

struct Cursor {
    std::string path;
    int line = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw FitError(path + " line " + std::to_string(line) + ": " + what);
    }
};

double parse_number(const Cursor& at, const std::string& text) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        at.fail("not a number: '" + text + "'");
    return value;
}

int parse_code(const Cursor& at, const std::string& text, int count) {
    const double value = parse_number(at, text);
    if (value != std::floor(value) || value < 0 || value >= count)
        at.fail("code '" + text + "' outside 0.." + std::to_string(count - 1));
    return static_cast<int>(value);
}

double parse_frequency(const Cursor& at, const std::string& text) {
    const double value = parse_number(at, text);
    if (value <= 0) at.fail("frequency must be positive: '" + text + "'");
    return value;
}

double parse_threshold(const Cursor& at, const std::string& text) {
    const double value = parse_number(at, text);
    if (value < 0 || value >= 1) at.fail("threshold outside [0, 1): '" + text + "'");
    return value;
}

void expect_fields(const Cursor& at, const std::vector<std::string>& fields, size_t count) {
    if (fields.size() != count)
        at.fail("'" + fields[0] + "' takes " + std::to_string(count - 1) + " fields, found " +
                std::to_string(fields.size() - 1));
}

int track_index(int code) {
    for (size_t i = 0; i < kTrackPoints.size(); ++i)
        if (kTrackPoints[i] == code) return static_cast<int>(i);
    return -1;
}

// A table line: its code, then one frequency for each temperature of temp_c
std::vector<double> parse_frequencies(const Cursor& at, const std::vector<std::string>& fields,
                                      size_t temperatures) {
    if (temperatures == 0) at.fail("'" + fields[0] + "' comes before temp_c");
    if (fields.size() != 2 + temperatures)
        at.fail("'" + fields[0] + " " + (fields.size() > 1 ? fields[1] : "") + "' needs " +
                std::to_string(temperatures) + " frequencies, one for each temperature of temp_c, found " +
                std::to_string(fields.size() < 2 ? 0 : fields.size() - 2));
    std::vector<double> out;
    for (size_t i = 2; i < fields.size(); ++i) out.push_back(parse_frequency(at, fields[i]));
    return out;
}

}  // namespace

double Tables::track_at(int code) const {
    const int i = track_index(code);
    if (i < 0) throw FitError("no track line for code " + std::to_string(code));
    return track[i];
}

Fit read_fit(const std::string& path, Temperatures temperatures) {
    std::ifstream in(path);
    if (!in) throw FitError(path + ": cannot open");

    Fit fit;
    Cursor at{path, 0};
    std::map<std::string, int> seen;
    std::array<int, kCoarseCodes> coarse_seen{};
    std::array<int, kMediumCodes> medium_seen{};
    std::array<int, 6> track_seen{};
    std::array<int, kTaps> tap_seen{};
    bool first_is_comment = false;

    std::string text;
    while (std::getline(in, text)) {
        ++at.line;
        const size_t hash = text.find('#');
        if (at.line == 1) first_is_comment = hash != std::string::npos &&
                                             text.find_first_not_of(" \t") == hash;
        if (hash != std::string::npos) text.erase(hash);

        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;

        const std::string& key = fields[0];
        ++seen[key];

        // ---- operating points and names ----
        if (key == "corner") {
            expect_fields(at, fields, 2);
            fit.corner = fields[1];
        } else if (key == "source") {
            if (fields.size() < 2) at.fail("'source' needs at least one word");
            for (size_t i = 1; i < fields.size(); ++i)
                fit.source += (i > 1 ? " " : "") + fields[i];
        } else if (key == "temp_c") {
            if (!fit.tables.empty()) at.fail("'temp_c' given twice");
            if (fields.size() < 2 || fields.size() > 3) at.fail("'temp_c' takes one or two temperatures");
            if (fields.size() == 2 && temperatures == Temperatures::two)
                at.fail("'temp_c' names one temperature; a drift needs tables at two");
            for (size_t i = 1; i < fields.size(); ++i) {
                Tables tables;
                tables.temp_c = parse_number(at, fields[i]);
                fit.tables.push_back(tables);
            }
            if (fit.tables.size() == 2 && std::fabs(fit.tables[1].temp_c - fit.tables[0].temp_c) < 1)
                at.fail("the two temperatures of 'temp_c' lie less than 1 C apart");
        } else if (key == "coarse_at") {
            expect_fields(at, fields, 3);
            fit.coarse_at_medium = parse_code(at, fields[1], kMediumCodes);
            fit.coarse_at_track  = parse_code(at, fields[2], kTrackCodes);
        } else if (key == "medium_at") {
            expect_fields(at, fields, 3);
            fit.medium_at_coarse = parse_code(at, fields[1], kCoarseCodes);
            fit.medium_at_track  = parse_code(at, fields[2], kTrackCodes);
        } else if (key == "track_at") {
            expect_fields(at, fields, 3);
            fit.track_at_coarse = parse_code(at, fields[1], kCoarseCodes);
            fit.track_at_medium = parse_code(at, fields[2], kMediumCodes);

        // ---- tables ----
        } else if (key == "coarse") {
            const auto f = parse_frequencies(at, fields, fit.tables.size());
            const int c = parse_code(at, fields[1], kCoarseCodes);
            if (coarse_seen[c]++) at.fail("coarse " + fields[1] + " given twice");
            for (size_t k = 0; k < f.size(); ++k) fit.tables[k].coarse[c] = f[k];
        } else if (key == "medium") {
            const auto f = parse_frequencies(at, fields, fit.tables.size());
            const int m = parse_code(at, fields[1], kMediumCodes);
            if (medium_seen[m]++) at.fail("medium " + fields[1] + " given twice");
            for (size_t k = 0; k < f.size(); ++k) fit.tables[k].medium[m] = f[k];
        } else if (key == "track") {
            const auto f = parse_frequencies(at, fields, fit.tables.size());
            const int t = parse_code(at, fields[1], kTrackCodes);
            const int i = track_index(t);
            if (i < 0) at.fail("track code " + fields[1] + " is not one of 0 1 2 4 8 15");
            if (track_seen[i]++) at.fail("track " + fields[1] + " given twice");
            for (size_t k = 0; k < f.size(); ++k) fit.tables[k].track[i] = f[k];
        } else if (key == "tap") {
            expect_fields(at, fields, 4);
            const int k = parse_code(at, fields[1], kTaps);
            if (tap_seen[k]++) at.fail("tap " + fields[1] + " given twice");
            fit.rise[k] = parse_threshold(at, fields[2]);
            fit.fall[k] = parse_threshold(at, fields[3]);
            if (fit.rise[k] == fit.fall[k]) at.fail("tap " + fields[1] + " never reads 1");

        // ---- delays ----
        } else if (key == "code_delay_s" || key == "sample_delay_s") {
            expect_fields(at, fields, 2);
            const double value = parse_number(at, fields[1]);
            if (value < 0) at.fail(key + " must not be negative");
            (key == "code_delay_s" ? fit.code_delay_s : fit.sample_delay_s) = value;
        } else {
            at.fail("unknown key '" + key + "'");
        }

        const int allowed = key == "coarse" ? kCoarseCodes
                          : key == "medium" ? kMediumCodes
                          : key == "track"  ? 6
                          : key == "tap"    ? kTaps
                                            : 1;
        if (seen[key] > allowed) at.fail("'" + key + "' given more than " + std::to_string(allowed) + " times");
    }

    // ---- completeness ----
    at.line = std::max(at.line, 1);
    if (!first_is_comment) {
        at.line = 1;
        at.fail("the first line must be a comment naming the generator");
    }
    const std::map<std::string, int> required = {
        {"corner", 1},      {"source", 1},            {"temp_c", 1},       {"coarse_at", 1},
        {"coarse", kCoarseCodes}, {"medium_at", 1},   {"medium", kMediumCodes}, {"track_at", 1},
        {"track", 6},       {"tap", kTaps},           {"code_delay_s", 1}, {"sample_delay_s", 1}};
    for (const auto& [key, count] : required) {
        const auto found = seen.find(key);
        const int have = found == seen.end() ? 0 : found->second;
        if (have != count)
            throw FitError(path + " line " + std::to_string(at.line) + " (end of file): '" + key +
                           "' appears " + std::to_string(have) + " times, needs " +
                           std::to_string(count));
    }

    // ---- additivity of the tracking bits ----
    for (const Tables& tables : fit.tables) {
        double g15 = 1;
        for (int b = 0; b < kTrackBits; ++b) g15 += tables.track_at(1 << b) / tables.track_at(0) - 1;
        const double measured = tables.track_at(15) / tables.track_at(0);
        const double span = std::fabs(measured - 1);
        if (std::fabs(g15 - measured) > 0.1 * span) {
            std::ostringstream message;
            message << path << ": warning: at " << tables.temp_c << " C the tracking bits sum to "
                    << (g15 - 1) * 1e6 << " ppm at code 15, measured " << (measured - 1) * 1e6
                    << " ppm (more than 10% of the span apart)";
            fit.warnings.push_back(message.str());
        }
    }
    return fit;
}

}  // namespace kr
