#include "measure.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace fantail;

namespace {

const char* usage =
    "usage: measure COMMAND [options]\n"
    "  crossings --file F --vector V --level X [--edge rising|falling] [--hysteresis H]\n"
    "            [--from T] [--to T] [--out FILE]\n"
    "  frequency --file F --vector V --level X [--edge ...] [--hysteresis H] [--from T] [--to T]\n"
    "  phase     --file F --ref V --fb V --level X [--edge ...] [--hysteresis H]\n"
    "            [--from T] [--to T] [--out FILE]\n"
    "  lock      --trace FILE --periods K --bound B --dco-period-ps P\n"
    "  count     --count C --window W --ndiv N\n"
    "  power     --file F --voltage V --current V --from T --to T [--load-current]\n"
    "  word      --file F --bits V0,V1,... --at T --low X --high Y\n"
    "  agreement --model FILE --circuit FILE --model-step-time T --circuit-step-time T\n"
    "            --step-ps S --tdc-step-ps D --before K --after K\n"
    "  worst     --largest|--smallest [--name NAME] VALUE...\n"
    "  spur      --file F --vector V --level X --from T --to T --ref-hz F [--edge ...]\n"
    "            [--hysteresis H] [--out FILE]\n";

struct Arguments {
    std::string command;
    std::map<std::string, std::string> options;
    std::set<std::string> flags;
    std::vector<std::string> values;
};

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

Arguments parse(int argc, char** argv, const std::set<std::string>& flag_names) {
    if (argc < 2) throw UsageError("no command");
    Arguments arguments;
    arguments.command = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            arguments.values.push_back(word);
            continue;
        }
        std::string name = word.substr(2);
        if (flag_names.count(name)) {
            arguments.flags.insert(name);
            continue;
        }
        if (i + 1 >= argc) throw UsageError("option " + word + " needs a value");
        if (arguments.options.count(name)) throw UsageError("option " + word + " given twice");
        arguments.options[name] = argv[++i];
    }
    return arguments;
}

class Options {
public:
    Options(const Arguments& arguments, std::set<std::string> allowed, std::set<std::string> flags)
        : arguments_(arguments) {
        for (const auto& entry : arguments.options)
            if (!allowed.count(entry.first)) throw UsageError("unknown option --" + entry.first);
        for (const auto& flag : arguments.flags)
            if (!flags.count(flag)) throw UsageError("unknown option --" + flag);
    }

    bool has(const std::string& name) const { return arguments_.options.count(name) != 0; }

    std::string text(const std::string& name) const {
        auto found = arguments_.options.find(name);
        if (found == arguments_.options.end()) throw UsageError("missing --" + name);
        return found->second;
    }

    double number(const std::string& name) const { return parse_number(text(name)); }

    double number(const std::string& name, double fallback) const {
        return has(name) ? number(name) : fallback;
    }

    long integer(const std::string& name) const {
        double value = number(name);
        if (value != std::floor(value)) throw UsageError("--" + name + " must be an integer");
        return static_cast<long>(value);
    }

    bool flag(const std::string& name) const { return arguments_.flags.count(name) != 0; }

private:
    const Arguments& arguments_;
};

void print(const char* name, double value) { std::printf("%s = %.10g\n", name, value); }

CrossingOptions crossing_options(const Options& options) {
    CrossingOptions crossing;
    crossing.level = options.number("level");
    crossing.edge = options.has("edge") ? parse_edge(options.text("edge")) : Edge::rising;
    crossing.hysteresis = options.number("hysteresis", 0.0);
    crossing.from = options.number("from", -no_limit);
    crossing.to = options.number("to", no_limit);
    return crossing;
}

std::ofstream open_output(const std::string& path) {
    std::ofstream out(path);
    if (!out) throw MeasureError("cannot write " + path);
    return out;
}

const std::set<std::string> crossing_keys{"file", "vector", "level", "edge", "hysteresis", "from", "to"};

void run_crossings(const Arguments& arguments) {
    std::set<std::string> keys = crossing_keys;
    keys.insert("out");
    Options options(arguments, keys, {});
    auto vectors = read_wrdata(options.text("file"));
    auto edges = crossings(pick_vector(vectors, options.text("vector")), crossing_options(options));

    if (options.has("out")) {
        std::ofstream out = open_output(options.text("out"));
        char line[32];
        for (double t : edges) {
            std::snprintf(line, sizeof line, "%.12e\n", t);
            out << line;
        }
    }
    print("crossings", static_cast<double>(edges.size()));
    if (edges.empty()) throw MeasureError("no crossing");
    print("first_crossing_s", edges.front());
    print("last_crossing_s", edges.back());
}

void run_frequency(const Arguments& arguments) {
    Options options(arguments, crossing_keys, {});
    auto vectors = read_wrdata(options.text("file"));
    auto edges = crossings(pick_vector(vectors, options.text("vector")), crossing_options(options));
    PeriodEstimate estimate = period_from_crossings(edges);
    print("cycles", static_cast<double>(estimate.cycles));
    print("period_ps", estimate.period * 1e12);
    print("freq_mhz", estimate.frequency * 1e-6);
}

void run_phase(const Arguments& arguments) {
    std::set<std::string> keys = crossing_keys;
    keys.erase("vector");
    keys.insert({"ref", "fb", "out"});
    Options options(arguments, keys, {});
    auto vectors = read_wrdata(options.text("file"));
    CrossingOptions crossing = crossing_options(options);
    auto reference = crossings(pick_vector(vectors, options.text("ref")), crossing);
    auto feedback = crossings(pick_vector(vectors, options.text("fb")), crossing);
    auto samples = phase_errors(reference, feedback);

    if (options.has("out")) {
        std::ofstream out = open_output(options.text("out"));
        char line[96];
        for (const PhaseSample& sample : samples) {
            std::snprintf(line, sizeof line, "%.12e %.6f\n", sample.reference, sample.error * 1e12);
            out << line;
        }
    }

    double sum = 0.0;
    std::vector<double> magnitudes;
    for (const PhaseSample& sample : samples) {
        sum += sample.error;
        magnitudes.push_back(std::fabs(sample.error));
    }
    WorstPick worst = worst_of(magnitudes, Worst::largest);
    print("periods", static_cast<double>(samples.size()));
    print("phase_error_last_ps", samples.back().error * 1e12);
    print("phase_error_mean_ps", sum / static_cast<double>(samples.size()) * 1e12);
    print("phase_error_worst_ps", samples[worst.index].error * 1e12);
}

void run_lock(const Arguments& arguments) {
    Options options(arguments, {"trace", "periods", "bound", "dco-period-ps"}, {});
    long periods = options.integer("periods");
    long bound = options.integer("bound");
    if (periods < 2 || bound < 0) throw UsageError("--periods must be at least 2, --bound at least 0");
    LockCriteria criteria{static_cast<std::size_t>(periods), static_cast<int>(bound),
                          options.number("dco-period-ps") * 1e-12};
    auto records = read_period_trace(options.text("trace"));
    print("locked", lock_decision(records, criteria) ? 1 : 0);
}

void run_count(const Arguments& arguments) {
    Options options(arguments, {"count", "window", "ndiv"}, {});
    print("count_error", static_cast<double>(count_error(
        options.integer("count"), options.integer("window"), options.integer("ndiv"))));
}

void run_power(const Arguments& arguments) {
    Options options(arguments, {"file", "voltage", "current", "from", "to"}, {"load-current"});
    auto vectors = read_wrdata(options.text("file"));
    PowerWindow window{options.number("from"), options.number("to"), options.flag("load-current")};
    double power = mean_power(pick_vector(vectors, options.text("voltage")),
                              pick_vector(vectors, options.text("current")), window);
    print("power_mw", power * 1e3);
}

std::vector<std::string> split_list(const std::string& text) {
    std::vector<std::string> items;
    std::string item;
    std::istringstream stream(text);
    while (std::getline(stream, item, ',')) {
        if (item.empty()) throw UsageError("empty name in list '" + text + "'");
        items.push_back(item);
    }
    if (items.empty()) throw UsageError("empty list");
    return items;
}

void run_word(const Arguments& arguments) {
    Options options(arguments, {"file", "bits", "at", "low", "high"}, {});
    auto vectors = read_wrdata(options.text("file"));
    std::vector<const Waveform*> bits;
    for (const std::string& key : split_list(options.text("bits")))
        bits.push_back(&pick_vector(vectors, key));
    Levels levels{options.number("low"), options.number("high")};
    print("word", static_cast<double>(word_at(bits, options.number("at"), levels)));
}

void run_agreement(const Arguments& arguments) {
    Options options(arguments, {"model", "circuit", "model-step-time", "circuit-step-time", "step-ps",
                                "tdc-step-ps", "before", "after"}, {});
    long before = options.integer("before");
    long after = options.integer("after");
    double step = options.number("step-ps") * 1e-12;
    double tdc_step = options.number("tdc-step-ps") * 1e-12;
    if (before < 2 || after < 4) throw UsageError("--before must be at least 2, --after at least 4");
    if (!(step > 0) || !(tdc_step > 0)) throw UsageError("--step-ps and --tdc-step-ps must be positive");
    auto model = read_phase_trace(options.text("model"));
    auto circuit = read_phase_trace(options.text("circuit"));
    Agreement result = compare_responses(model, options.number("model-step-time"), circuit,
                                         options.number("circuit-step-time"), step,
                                         static_cast<std::size_t>(before),
                                         static_cast<std::size_t>(after));
    print("drift_steps", result.circuit.drift / tdc_step);
    print("model_drift_steps", result.model.drift / tdc_step);
    print("step_first_ps", result.circuit.response.front() * 1e12);
    print("step_last_ps", result.circuit.response.back() * 1e12);
    print("model_step_last_ps", result.model.response.back() * 1e12);
    print("largest_jump_ps", result.circuit.largest_jump * 1e12);
    print("gap_pct", result.gap * 100.0);
    print("model_gain", result.model.gain);
    print("circuit_gain", result.circuit.gain);
    print("gain_error_pct", result.gain_error * 100.0);
    print("model_error_pct", result.error * 100.0);
    print("correction_ok", result.right_sign ? 1 : 0);
}

void run_worst(const Arguments& arguments) {
    Options options(arguments, {"name"}, {"largest", "smallest"});
    if (options.flag("largest") == options.flag("smallest"))
        throw UsageError("give exactly one of --largest and --smallest");
    std::vector<double> values;
    for (const std::string& text : arguments.values) values.push_back(parse_number(text));
    WorstPick pick = worst_of(values, options.flag("largest") ? Worst::largest : Worst::smallest);
    std::string name = options.has("name") ? options.text("name") : "worst";
    print(name.c_str(), pick.value);
    print("worst_index", static_cast<double>(pick.index));
}

// tones at half, once and twice the reference rate over whole reference periods
void run_spur(const Arguments& arguments) {
    std::set<std::string> keys = crossing_keys;
    keys.insert({"ref-hz", "out"});
    Options options(arguments, keys, {});
    double ref = options.number("ref-hz");
    if (!(ref > 0.0)) throw MeasureError("--ref-hz must be positive");
    CrossingOptions crossing = crossing_options(options);
    if (!std::isfinite(crossing.from) || !std::isfinite(crossing.to))
        throw UsageError("spur needs --from and --to");
    double periods = std::floor((crossing.to - crossing.from) * ref + 1e-6);
    if (periods < 2.0) throw MeasureError("spur needs at least two whole reference periods");
    crossing.to = crossing.from + periods / ref;

    auto vectors = read_wrdata(options.text("file"));
    auto edges = crossings(pick_vector(vectors, options.text("vector")), crossing);
    PhaseDeviation deviation = phase_deviation(edges);
    if (edges.size() < 8 * static_cast<std::size_t>(periods))
        throw MeasureError("fewer than eight edges a reference period");
    auto tones = fit_tones(deviation.time, deviation.phase, {0.5 * ref, ref, 2.0 * ref});

    if (options.has("out")) {
        std::ofstream out = open_output(options.text("out"));
        char line[64];
        for (std::size_t k = 0; k < deviation.time.size(); ++k) {
            std::snprintf(line, sizeof line, "%.12e %.6e\n", deviation.time[k], deviation.phase[k]);
            out << line;
        }
    }
    print("periods", periods);
    print("edges", static_cast<double>(edges.size()));
    print("tank_period_ps", deviation.period * 1e12);
    const char* names[] = {"half", "1", "2"};
    for (std::size_t j = 0; j < tones.size(); ++j) {
        std::printf("tone_%s_rad = %.10g %.10g\n", names[j], tones[j].cosine, tones[j].sine);
        std::printf("spur_%s_dbc = %.10g\n", names[j], spur_dbc(tones[j].amplitude));
    }
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Arguments arguments = parse(argc, argv, {"largest", "smallest", "load-current"});
        if (arguments.command != "worst" && !arguments.values.empty())
            throw UsageError("unexpected argument '" + arguments.values.front() + "'");

        const std::map<std::string, void (*)(const Arguments&)> commands{
            {"crossings", run_crossings}, {"frequency", run_frequency}, {"phase", run_phase},
            {"lock", run_lock},           {"count", run_count},         {"power", run_power},
            {"word", run_word},           {"agreement", run_agreement},
            {"worst", run_worst},         {"spur", run_spur}};
        auto command = commands.find(arguments.command);
        if (command == commands.end()) throw UsageError("unknown command '" + arguments.command + "'");
        command->second(arguments);
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "measure: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "measure: %s\n", error.what());
        return 1;
    }
}
