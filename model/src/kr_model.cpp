// ----------------------------------------------------------------------------
// kr_model.cpp   Loop model command line
// ----------------------------------------------------------------------------
#include "figures.hpp"
#include "fit_file.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace {

const char* const kUsage =
    "usage: kr_model --fit FILE [--seed N] [--noise FILE] figures [--target K] [--only lock,tie,bw,monitor,drift,rj]\n"
    "       kr_model --fit FILE [--seed N] step --coarse C --medium M (--track T | --track-word W)\n"
    "                --target K --tref-s T --phase0 P --edges N [--e0-lead-s L]\n"
    "       kr_model --fit FILE [--seed N] trace [--target K] [--cycles N]\n"
    "       kr_model --fit FILE [--seed N] case NAME [--target K]\n"
    "       kr_model cases\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

double number(const std::string& option, const std::string& text) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0) throw UsageError(option + ": not a number: '" + text + "'");
    return value;
}

long whole(const std::string& option, const std::string& text) {
    const double value = number(option, text);
    if (value != static_cast<long>(value)) throw UsageError(option + ": not a whole number: '" + text + "'");
    return static_cast<long>(value);
}

// Options as --name value pairs after the mode word; every one must be used.
struct Options {
    std::map<std::string, std::string> values;

    bool has(const std::string& name) const { return values.count(name) != 0; }
    std::string take(const std::string& name) {
        const auto found = values.find(name);
        if (found == values.end()) throw UsageError("missing " + name);
        const std::string value = found->second;
        values.erase(found);
        return value;
    }
    std::string take_or(const std::string& name, const std::string& otherwise) {
        return has(name) ? take(name) : otherwise;
    }
    void finish() const {
        if (!values.empty()) throw UsageError("unknown option " + values.begin()->first);
    }
};

Options parse_options(const std::vector<std::string>& words, size_t from) {
    Options options;
    for (size_t i = from; i < words.size(); i += 2) {
        if (words[i].rfind("--", 0) != 0) throw UsageError("expected an option, found '" + words[i] + "'");
        if (i + 1 >= words.size()) throw UsageError(words[i] + " needs a value");
        if (!options.values.emplace(words[i], words[i + 1]).second) throw UsageError(words[i] + " given twice");
    }
    return options;
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::stringstream stream(text);
    for (std::string part; std::getline(stream, part, separator);) parts.push_back(part);
    return parts;
}

int target_code(Options& options) {
    const long target = whole("--target", options.take_or("--target", "0"));
    if (target < 0 || target > 15) throw UsageError("--target outside 0..15");
    return static_cast<int>(target);
}

int run(const std::vector<std::string>& words) {
    if (words.size() == 1 && words[0] == "cases") {
        for (const auto& name : kr::case_names()) std::printf("%s\n", name.c_str());
        return 0;
    }

    // --fit, --seed and --noise may stand anywhere; the rest belongs to the mode
    std::string fit_path, noise_path;
    uint64_t seed = 1;
    std::vector<std::string> rest;
    for (size_t j = 0; j < words.size(); ++j) {
        const std::string& option = words[j];
        if (option == "--fit" || option == "--seed" || option == "--noise") {
            if (j + 1 >= words.size()) throw UsageError(option + " needs a value");
            const std::string& value = words[++j];
            if (option == "--fit") fit_path = value;
            else if (option == "--noise") noise_path = value;
            else seed = static_cast<uint64_t>(whole("--seed", value));
        } else {
            rest.push_back(words[j]);
        }
    }
    if (fit_path.empty()) throw UsageError("missing --fit");
    if (rest.empty()) throw UsageError("missing mode");
    const std::string mode = rest[0];
    if (!noise_path.empty() && mode != "figures") throw UsageError("--noise serves the figures mode alone");
    std::optional<kr::NoiseFile> noise;
    if (!noise_path.empty()) noise = kr::read_noise(noise_path);

    // The step mode never drifts, so the loop bench's fit at the corner's temperature serves it.
    const kr::Fit fit = kr::read_fit(fit_path, mode == "step" ? kr::Temperatures::one_or_two : kr::Temperatures::two);
    for (const auto& warning : fit.warnings) std::fprintf(stderr, "kr_model: %s\n", warning.c_str());

    if (mode == "figures") {
        Options options = parse_options(rest, 1);
        kr::FigureOptions figures;
        figures.seed = seed;
        figures.target = target_code(options);
        if (options.has("--only")) figures.only = split(options.take("--only"), ',');
        options.finish();
        for (const auto& name : figures.only)
            if (name != "lock" && name != "tie" && name != "bw" && name != "monitor" && name != "drift" &&
                name != "rj")
                throw UsageError("--only: unknown figure group '" + name + "'");
        const bool rj = figures.only.empty() ||
                        std::find(figures.only.begin(), figures.only.end(), "rj") != figures.only.end();
        if (rj && !noise) throw UsageError("figure group rj needs --noise FILE (or --only without rj)");
        if (noise) figures.noise = &*noise;
        return kr::run_figures(fit, figures) == 0 ? 0 : 1;
    }
    if (mode == "step") {
        Options options = parse_options(rest, 1);
        kr::AgreeOptions agree;
        agree.seed = seed;
        agree.presets.coarse = static_cast<int>(whole("--coarse", options.take("--coarse")));
        agree.presets.medium = static_cast<int>(whole("--medium", options.take("--medium")));
        if (options.has("--track-word")) {
            agree.presets.track_word = whole("--track-word", options.take("--track-word"));
        } else {
            // tracking integer with a fraction of one half, as the transistor deck sets it
            const long track = whole("--track", options.take("--track"));
            if (track < 0 || track > 15) throw UsageError("--track outside 0..15");
            agree.presets.track_word = (track << 20) | (1L << 19);
        }
        agree.presets.target = target_code(options);
        agree.tref_s = number("--tref-s", options.take("--tref-s"));
        agree.phase0 = number("--phase0", options.take("--phase0"));
        agree.edges = whole("--edges", options.take("--edges"));
        agree.e0_lead_s = number("--e0-lead-s", options.take_or("--e0-lead-s", "5e-9"));
        options.finish();
        if (agree.presets.coarse < 0 || agree.presets.coarse > 7) throw UsageError("--coarse outside 0..7");
        if (agree.presets.medium < 0 || agree.presets.medium > 15) throw UsageError("--medium outside 0..15");
        if (agree.presets.track_word < 0 || agree.presets.track_word >= (1L << 24))
            throw UsageError("--track-word outside 24 bits");
        if (!(agree.tref_s > 0)) throw UsageError("--tref-s must be positive");
        if (!(agree.phase0 >= 0 && agree.phase0 < 1)) throw UsageError("--phase0 outside [0, 1)");
        if (agree.edges < 1) throw UsageError("--edges must be at least 1");
        return kr::run_agree(fit, agree);
    }
    if (mode == "trace") {
        Options options = parse_options(rest, 1);
        const int target = target_code(options);
        const long cycles = whole("--cycles", options.take_or("--cycles", "5000"));
        options.finish();
        if (cycles < 1) throw UsageError("--cycles must be at least 1");
        return kr::run_trace(fit, seed, target, cycles);
    }
    if (mode == "case") {
        if (rest.size() < 2) throw UsageError("case needs a name");
        Options options = parse_options(rest, 2);
        const int target = target_code(options);
        options.finish();
        return kr::run_case(fit, rest[1], seed, target) == 0 ? 0 : 1;
    }
    throw UsageError("unknown mode '" + mode + "'");
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> words(argv + 1, argv + argc);
    try {
        return run(words);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "kr_model: %s\n%s", error.what(), kUsage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "kr_model: %s\n", error.what());
        return 2;
    }
}
