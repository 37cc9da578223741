#include "dco_fit.hpp"
#include "measure.hpp"
#include "params.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

using namespace fantail;

namespace {

const char* usage =
    "usage: dco_fit POINTS --coarse-ref C --i1-ref I [--fine-ref F] [--i1-offset O] [--params-out FILE]\n"
    "       dco_fit law PARAMS --i1 I [--coarse C --fine F [--fine-to T]] [--target HZ]\n"
    "       dco_fit overlap POINTS --coarse C --target HZ\n";

const std::set<std::string> law_keys{
    "dco_freq_hz",     "dco_coarse_ref", "dco_fine_ref",    "dco_i1_ref",
    "dco_i1_offset",   "dco_coarse_step_hz", "dco_kdco_hz", "dco_fine_range_hz",
    "dco_i1_exponent", "dco_i1_shift_hz", "dco_i1_shift_curve_hz", "dco_range_coarse_slope"};

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void print(const std::string& name, double value) {
    if (std::isnan(value))
        std::printf("%s = nan\n", name.c_str());
    else
        std::printf("%s = %.8g\n", name.c_str(), value);
}

int whole(const std::string& option, const std::string& text) {
    double value = parse_number(text);
    if (value != std::floor(value)) throw UsageError(option + " needs an integer");
    return static_cast<int>(value);
}

// frequency and local fine gain of a fitted law, its average gain from one fine code to another,
// and the band nearest a target frequency
int evaluate_law(const std::vector<std::string>& words) {
    std::string path;
    double i1 = NAN, coarse = NAN, fine = NAN, fine_to = NAN, target = NAN;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (words[i].rfind("--", 0) != 0) {
            if (!path.empty()) throw UsageError("more than one parameter file");
            path = words[i];
            continue;
        }
        if (i + 1 >= words.size()) throw UsageError("option " + words[i] + " needs a value");
        double value = parse_number(words[i + 1]);
        if (words[i] == "--i1") i1 = whole(words[i], words[i + 1]);
        else if (words[i] == "--coarse") coarse = whole(words[i], words[i + 1]);
        else if (words[i] == "--fine") fine = value;
        else if (words[i] == "--fine-to") fine_to = whole(words[i], words[i + 1]);
        else if (words[i] == "--target") target = value;
        else throw UsageError("unknown option " + words[i]);
        ++i;
    }
    if (path.empty() || std::isnan(i1)) throw UsageError("law needs a parameter file and --i1");
    if (std::isnan(coarse) != std::isnan(fine)) throw UsageError("--coarse and --fine go together");
    if (std::isnan(coarse) && std::isnan(target)) throw UsageError("law needs --coarse and --fine, or --target");
    if (!std::isnan(fine_to) && (std::isnan(fine) || fine != std::floor(fine) || fine_to == fine))
        throw UsageError("--fine-to needs a whole --fine other than itself");

    Params params(law_keys, {"dco_fine_table"}, {"dco_fine_table"});
    params.load(path);
    params.require_all();
    DcoSettings settings{params.number("dco_freq_hz"), params.number("dco_coarse_ref"), params.number("dco_fine_ref"),
                         params.number("dco_i1_ref"), params.number("dco_i1_offset"), params.number("dco_coarse_step_hz"),
                         params.number("dco_kdco_hz"), params.number("dco_fine_range_hz"), params.number("dco_i1_exponent"),
                         params.number("dco_i1_shift_hz"), params.number("dco_i1_shift_curve_hz"),
                         params.number("dco_range_coarse_slope")};
    if (params.has("dco_fine_table")) settings.fine_table = parse_fine_table(params.text("dco_fine_table"));
    DcoLaw law(settings);
    int current = static_cast<int>(i1);
    if (!std::isnan(coarse)) {
        if (coarse < 0 || coarse > coarse_top || fine < 0 || fine > fine_top)
            throw UsageError("code outside the banks");
        print("freq_hz", law.frequency(static_cast<int>(coarse), static_cast<int>(std::lround(fine)), current));
        print("fine_gain_hz", law.fine_gain(static_cast<int>(coarse), fine, current));
        if (!std::isnan(fine_to)) {
            if (fine_to < 0 || fine_to > fine_top) throw UsageError("code outside the banks");
            int from = static_cast<int>(fine), to = static_cast<int>(fine_to);
            print("average_gain_hz", (law.frequency(static_cast<int>(coarse), to, current) -
                                      law.frequency(static_cast<int>(coarse), from, current)) / (to - from));
        }
    }
    if (!std::isnan(target)) {
        int middle = static_cast<int>(params.number("dco_fine_ref"));
        int band = 0;
        for (int code = 1; code <= coarse_top; ++code)
            if (std::fabs(law.frequency(code, middle, current) - target) <
                std::fabs(law.frequency(band, middle, current) - target))
                band = code;
        int best = 0;
        for (int code = 1; code <= fine_top; ++code)
            if (std::fabs(law.frequency(band, code, current) - target) <
                std::fabs(law.frequency(band, best, current) - target))
                best = code;
        print("band", band);
        print("band_fine", best);
    }
    return 0;
}

int overlap(const std::vector<std::string>& words) {
    std::string path;
    double coarse = NAN, target = NAN;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (words[i].rfind("--", 0) != 0) {
            if (!path.empty()) throw UsageError("more than one point file");
            path = words[i];
            continue;
        }
        if (i + 1 >= words.size()) throw UsageError("option " + words[i] + " needs a value");
        if (words[i] == "--coarse") coarse = whole(words[i], words[i + 1]);
        else if (words[i] == "--target") target = parse_number(words[i + 1]);
        else throw UsageError("unknown option " + words[i]);
        ++i;
    }
    if (path.empty() || std::isnan(coarse) || std::isnan(target))
        throw UsageError("overlap needs a point file, --coarse and --target");
    BandOverlap band = band_overlap(read_points(path), static_cast<int>(coarse), target);
    print("fine_range_mhz", band.fine_range * 1e-6);
    print("coarse_step_mhz", band.coarse_step * 1e-6);
    print("drift_khz_per_ns", band.drift * 1e-12);
    print("holds", band.holds ? 1 : 0);
    print("overlap_pct", band.share * 100.0);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::vector<std::string> words(argv + 1, argv + argc);
        if (!words.empty() && words[0] == "law")
            return evaluate_law(std::vector<std::string>(words.begin() + 1, words.end()));
        if (!words.empty() && words[0] == "overlap")
            return overlap(std::vector<std::string>(words.begin() + 1, words.end()));
        std::string path, params_out;
        FitReference reference{-1, fine_middle, -1, 34.0};
        for (std::size_t i = 0; i < words.size(); ++i) {
            const std::string& word = words[i];
            if (word.rfind("--", 0) != 0) {
                if (!path.empty()) throw UsageError("more than one point file");
                path = word;
                continue;
            }
            if (i + 1 >= words.size()) throw UsageError("option " + word + " needs a value");
            const std::string& value = words[++i];
            if (word == "--coarse-ref") reference.coarse = whole(word, value);
            else if (word == "--i1-ref") reference.i1 = whole(word, value);
            else if (word == "--fine-ref") reference.fine = whole(word, value);
            else if (word == "--i1-offset") reference.i1_offset = parse_number(value);
            else if (word == "--params-out") params_out = value;
            else throw UsageError("unknown option " + word);
        }
        if (path.empty()) throw UsageError("no point file");
        if (reference.coarse < 0 || reference.i1 < 0) throw UsageError("--coarse-ref and --i1-ref are required");

        DcoFit fit = fit_dco(read_points(path), reference);
        const DcoSettings& law = fit.settings;

        for (const CurrentFigures& figures : fit.currents) {
            std::string code = std::to_string(figures.i1);
            print("fine_range_mhz_i1_" + code, figures.fine_range * 1e-6);
            print("kdco_khz_i1_" + code, figures.kdco * 1e-3);
            print("freq_mhz_i1_" + code, figures.frequency * 1e-6);
        }
        for (const auto& [i1, rate] : fit.drift) print("drift_khz_per_ns_i1_" + std::to_string(i1), rate * 1e-12);
        print("k", law.i1_exponent);
        print("k_kdco", fit.kdco_exponent);
        print("fit_kdco_khz", law.kdco * 1e-3);
        print("fit_fine_range_mhz", law.fine_range * 1e-6);
        print("fit_curvature", fit.curvature);
        print("fit_i1_shift_mhz", law.i1_shift * 1e-6);
        print("fit_i1_shift_curve_mhz", law.i1_shift_curve * 1e-6);
        print("fit_coarse_step_mhz", law.coarse_step * 1e-6);
        print("fit_range_coarse_slope", law.range_coarse_slope);
        print("fit_residual_khz", fit.residual * 1e-3);

        if (!params_out.empty()) {
            std::ofstream out(params_out);
            if (!out) throw FitError("cannot write " + params_out);
            char line[160];
            auto key = [&](const char* name, double value) {
                std::snprintf(line, sizeof line, "%s = %.10g\n", name, value);
                out << line;
            };
            key("dco_freq_hz", law.frequency);
            key("dco_coarse_ref", law.coarse_ref);
            key("dco_fine_ref", law.fine_ref);
            key("dco_i1_ref", law.i1_ref);
            key("dco_i1_offset", law.i1_offset);
            key("dco_coarse_step_hz", law.coarse_step);
            key("dco_kdco_hz", law.kdco);
            key("dco_fine_range_hz", law.fine_range);
            key("dco_i1_exponent", law.i1_exponent);
            key("dco_i1_shift_hz", law.i1_shift);
            key("dco_i1_shift_curve_hz", law.i1_shift_curve);
            key("dco_range_coarse_slope", law.range_coarse_slope);
            if (!out) throw FitError("cannot write " + params_out);
        }
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "dco_fit: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "dco_fit: %s\n", error.what());
        return 1;
    }
}
