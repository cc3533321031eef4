// Command-line front end of the waveform and band-table measurements
#include <cmath>
#include <cstdio>
#include <cstring>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "figures.hpp"
#include "waveform.hpp"

namespace {

const char* const usage =
    "usage: measure COMMAND FILE [options]\n"
    "  crossings   FILE --signal S --level V [--edge rise|fall|both]\n"
    "  frequency   FILE --signal S --level V\n"
    "  duty        FILE --signal S --level V\n"
    "  spacing     FILE --signals S0,S1,...,S7 --level V [--ideal SECONDS]\n"
    "  phase-error FILE --ref S --fb S --level V [--last K] [--at T] [--table]\n"
    "  count       FILE --clock S --divided D --level V [--expect N]\n"
    "  correction  FILE --flat FILE --ref S --fb S --control C --level V --threshold SECONDS\n"
    "  spur        FILE --signal S --level V --fref HZ\n"
    "  power       FILE --signal I --vdd V\n"
    "  levels      FILE --signal S\n"
    "  bands       FILE\n"
    "Every command but bands also takes --from T and --to T in seconds.\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::string file;
    std::map<std::string, std::string> options;

    bool has(const std::string& name) const { return options.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw UsageError("--" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        double value;
        if (!parse_number(text(name), value))
            throw UsageError("--" + name + " '" + text(name) + "' is not a number");
        return value;
    }

    std::optional<double> optional_number(const std::string& name) const
    {
        if (!has(name))
            return std::nullopt;
        return number(name);
    }
};

struct Command {
    std::vector<std::string> options;
    std::vector<std::string> flags;
    void (*run)(const Arguments&);
};

bool listed(const std::vector<std::string>& names, const std::string& name)
{
    for (const std::string& entry : names)
        if (entry == name)
            return true;
    return false;
}

Arguments parse(int argc, char** argv, const Command& command)
{
    Arguments args;
    bool have_file = false;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            if (have_file)
                throw UsageError("unexpected argument '" + word + "'");
            args.file = word;
            have_file = true;
            continue;
        }

        std::string name = word.substr(2);
        if (args.has(name))
            throw UsageError(word + " is given twice");
        if (listed(command.flags, name)) {
            args.options[name] = "";
        } else if (listed(command.options, name)) {
            if (i + 1 >= argc)
                throw UsageError(word + " needs a value");
            args.options[name] = argv[++i];
        } else {
            throw UsageError("unknown option " + word);
        }
    }
    if (!have_file)
        throw UsageError("no input file");
    return args;
}

void print(const Figures& figures)
{
    for (const Figure& figure : figures)
        std::printf("%s = %.9g\n", figure.name.c_str(), figure.value);
}

// An explicit window past the samples usually means the run stopped early, so it fails.
Window window(const Arguments& args, const Waveform& wave)
{
    Window data = wave.span();
    Window chosen = {args.optional_number("from").value_or(data.from), args.optional_number("to").value_or(data.to)};
    double slack = 1e-6 * (data.to - data.from);
    if (chosen.from < data.from - slack || chosen.to > data.to + slack) {
        char message[200];
        std::snprintf(message, sizeof message, "window %.9g to %.9g s reaches outside the samples (%.9g to %.9g s)",
                      chosen.from, chosen.to, data.from, data.to);
        throw std::runtime_error(wave.path + ": " + message);
    }
    if (!(chosen.from < chosen.to))
        throw UsageError("--from must be earlier than --to");
    return {std::max(chosen.from, data.from), std::min(chosen.to, data.to)};
}

Edges edges(const Arguments& args, const Waveform& wave, const std::string& option)
{
    return find_edges(wave, args.text(option), args.number("level"), window(args, wave));
}

void run_crossings(const Arguments& args)
{
    Waveform wave = read_waveform(args.file);
    std::string name = args.has("edge") ? args.text("edge") : "both";
    Edge edge = Edge::both;
    if (name == "rise")
        edge = Edge::rise;
    else if (name == "fall")
        edge = Edge::fall;
    else if (name != "both")
        throw UsageError("--edge must be rise, fall or both, not '" + name + "'");

    std::vector<double> found = crossings(wave.time(), wave.signal(args.text("signal")), args.number("level"), edge);
    found = inside(found, window(args, wave));
    std::printf("count = %zu\n", found.size());
    for (double t : found)
        std::printf("crossing = %.9g\n", t);
}

void run_frequency(const Arguments& args)
{
    print(frequency(edges(args, read_waveform(args.file), "signal").rises));
}

void run_duty(const Arguments& args)
{
    print(duty(edges(args, read_waveform(args.file), "signal")));
}

void run_spacing(const Arguments& args)
{
    std::vector<std::string> names;
    std::istringstream list(args.text("signals"));
    for (std::string name; std::getline(list, name, ',');)
        names.push_back(name);
    if (names.size() != 8)
        throw UsageError("--signals needs eight phases, found " + std::to_string(names.size()));

    std::optional<double> ideal = args.optional_number("ideal");
    if (ideal && !(*ideal > 0))
        throw UsageError("--ideal must be positive");

    Waveform wave = read_waveform(args.file);
    std::vector<Edges> phases;
    for (const std::string& name : names)
        phases.push_back(find_edges(wave, name, args.number("level"), window(args, wave)));
    print(spacing(phases, ideal));
}

void run_phase_error(const Arguments& args)
{
    double last = args.optional_number("last").value_or(20);
    if (!(last >= 1 && last == std::floor(last)))
        throw UsageError("--last must be a whole number of edges");

    Waveform wave = read_waveform(args.file);
    std::vector<PhaseError> errors = phase_errors(edges(args, wave, "ref").rises, edges(args, wave, "fb").rises);

    if (!args.has("table")) {
        print(lock_figures(errors, std::size_t(last), args.optional_number("at")));
        return;
    }
    if (errors.empty())
        throw std::runtime_error(wave.path + ": no reference edge in the window");
    for (const PhaseError& row : errors)
        std::printf("%.9g %.9g\n", row.reference, row.error);
}

void run_count(const Arguments& args)
{
    std::optional<double> expect = args.optional_number("expect");
    if (expect && !(*expect >= 1 && *expect == std::floor(*expect)))
        throw UsageError("--expect must be a whole number of clock cycles");

    Waveform wave = read_waveform(args.file);
    std::optional<int> ratio;
    if (expect)
        ratio = int(*expect);
    print(divide_counts(edges(args, wave, "clock").rises, edges(args, wave, "divided").rises, ratio));
}

Response response(const Arguments& args, const std::string& path)
{
    Waveform wave = read_waveform(path);
    return {phase_errors(edges(args, wave, "ref").rises, edges(args, wave, "fb").rises), wave.time(),
            wave.signal(args.text("control"))};
}

void run_correction(const Arguments& args)
{
    double threshold = args.number("threshold");
    if (!(threshold >= 0))
        throw UsageError("--threshold must not be negative");

    print(corrections(response(args, args.file), response(args, args.text("flat")), threshold));
}

void run_spur(const Arguments& args)
{
    double fref = args.number("fref");
    print(spur(edges(args, read_waveform(args.file), "signal").rises, fref));
}

void run_power(const Arguments& args)
{
    Waveform wave = read_waveform(args.file);
    print(power(wave.time(), wave.signal(args.text("signal")), window(args, wave), args.number("vdd")));
}

void run_levels(const Arguments& args)
{
    Waveform wave = read_waveform(args.file);
    print(levels(wave.time(), wave.signal(args.text("signal")), window(args, wave)));
}

void run_bands(const Arguments& args)
{
    print(band_figures(read_bands(args.file)));
}

const std::map<std::string, Command> commands = {
    {"crossings", {{"signal", "level", "edge", "from", "to"}, {}, run_crossings}},
    {"frequency", {{"signal", "level", "from", "to"}, {}, run_frequency}},
    {"duty", {{"signal", "level", "from", "to"}, {}, run_duty}},
    {"spacing", {{"signals", "level", "ideal", "from", "to"}, {}, run_spacing}},
    {"phase-error", {{"ref", "fb", "level", "last", "at", "from", "to"}, {"table"}, run_phase_error}},
    {"count", {{"clock", "divided", "level", "expect", "from", "to"}, {}, run_count}},
    {"correction", {{"flat", "ref", "fb", "control", "level", "threshold", "from", "to"}, {}, run_correction}},
    {"spur", {{"signal", "level", "fref", "from", "to"}, {}, run_spur}},
    {"power", {{"signal", "vdd", "from", "to"}, {}, run_power}},
    {"levels", {{"signal", "from", "to"}, {}, run_levels}},
    {"bands", {{}, {}, run_bands}},
};

} // namespace

int main(int argc, char** argv)
{
    if (argc == 2 && (std::strcmp(argv[1], "--help") == 0 || std::strcmp(argv[1], "-h") == 0)) {
        std::fputs(usage, stdout);
        return 0;
    }

    try {
        if (argc < 2)
            throw UsageError("no command");
        auto command = commands.find(argv[1]);
        if (command == commands.end())
            throw UsageError(std::string("unknown command '") + argv[1] + "'");
        command->second.run(parse(argc, argv, command->second));
    } catch (const UsageError& error) {
        std::fprintf(stderr, "measure: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "measure: %s\n", error.what());
        return 1;
    }
    return 0;
}
