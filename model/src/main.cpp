#include "model/array.hpp"
#include "model/census.hpp"

#include <charconv>
#include <cstdint>
#include <iomanip>
#include <iostream>
#include <optional>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr unsigned long max_bits = 16;
constexpr int max_search_bits = 20;  // MD and MR bits together, 2^20 pairs
constexpr unsigned long max_count = 1000000;

const char* const usage =
    "usage: elv_model width N M [--table FILE]   CRA span over every N-bit MD and M-bit MR\n"
    "       elv_model check N [--table FILE]     every NxN pair against MD*MR\n"
    "       elv_model vectors N SEED COUNT       operand list for a bench\n"
    "       elv_model census N [MD MR]           slice states and bypass pulses of every NxN pair,\n"
    "                                            or of one pair\n"
    "\n"
    "With --table, every cell of every row follows the elv_bkfa slice table in FILE (lines of\n"
    "SI CI A KI M SO CO KO, one for each of the 32 input states) in place of the BK row rule.\n"
    "\n"
    "exit status:\n"
    "  0  the result is as expected\n"
    "  1  the result differs: a CRA width other than n+m-3, a carry at C(0), C(1) or C(n+m-1),\n"
    "     or a wrong product\n"
    "  2  usage error\n"
    "  3  the slice table was refused\n"
    "  4  a file could not be read\n"
    "  5  any other failure to compute\n";

enum Status { as_expected = 0, differs = 1, usage_error = 2, table_refused = 3, unreadable = 4, failed = 5 };

struct UsageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

unsigned long parse(const std::string& text, const std::string& name, unsigned long low, unsigned long high) {
  unsigned long value = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, value);
  if (text.empty() || stop != end || (error != std::errc() && error != std::errc::result_out_of_range))
    throw UsageError(name + " must be a decimal number, got '" + text + "'");
  if (error == std::errc::result_out_of_range || value < low || value > high)
    throw UsageError(name + " must be from " + std::to_string(low) + " to " + std::to_string(high) + ", got " +
                     text);
  return value;
}

int parse_bits(const std::string& text, const std::string& name) {
  return static_cast<int>(parse(text, name, 1, max_bits));
}

void limit_search(int md_bits, int mr_bits) {
  if (md_bits + mr_bits > max_search_bits)
    throw UsageError("an exhaustive search covers at most " + std::to_string(max_search_bits) +
                     " operand bits, got " + std::to_string(md_bits) + "+" + std::to_string(mr_bits));
}

void expect_arguments(const std::vector<std::string>& arguments, std::size_t count) {
  if (arguments.size() != count + 1)
    throw UsageError(arguments[0] + " takes " + std::to_string(count) + " argument" + (count == 1 ? "" : "s") +
                     ", got " + std::to_string(arguments.size() - 1));
}

// SLICE TABLE
struct Command {
  std::vector<std::string> arguments;
  std::optional<std::string> table_path;
};

Command take_options(const std::vector<std::string>& arguments) {
  Command command;
  for (std::size_t index = 0; index < arguments.size(); ++index) {
    const std::string& argument = arguments[index];
    if (index == 0 || argument.rfind("--", 0) != 0) {
      command.arguments.push_back(argument);
      continue;
    }
    if (argument != "--table") throw UsageError("unknown option '" + argument + "'");
    if (command.table_path) throw UsageError("--table is given twice");
    if (++index == arguments.size()) throw UsageError("--table needs a file");
    command.table_path = arguments[index];
  }
  return command;
}

// Entries that differ from the BK row rule go to stderr, so the bench log shows what the circuit does.
model::SliceTable load_table(const std::optional<std::string>& path) {
  if (!path) return model::ideal_table();
  model::SliceTable table = model::read_table(*path);
  const char* const outputs[] = {"SO", "CO", "KO"};
  for (int index = 0; index < model::slice_states; ++index) {
    const model::SliceOutputs& measured = table.outputs[index];
    const model::SliceOutputs& ideal = model::ideal_table().outputs[index];
    int measured_bits[] = {measured.so, measured.co, measured.ko};
    int ideal_bits[] = {ideal.so, ideal.co, ideal.ko};
    for (int output = 0; output < 3; ++output)
      if (measured_bits[output] != ideal_bits[output])
        std::cerr << "elv_model: " << *path << ": " << model::state_name(index) << " gives " << outputs[output]
                  << "=" << measured_bits[output] << " where the BK row rule gives " << ideal_bits[output] << "\n";
  }
  return table;
}

// WIDTH
int run_width(const Command& command) {
  const std::vector<std::string>& arguments = command.arguments;
  expect_arguments(arguments, 2);
  int md_bits = parse_bits(arguments[1], "N");
  int mr_bits = parse_bits(arguments[2], "M");
  limit_search(md_bits, mr_bits);
  model::SliceTable table = load_table(command.table_path);

  model::CraSpan span = model::find_cra_span(md_bits, mr_bits, table);
  int expected = md_bits + mr_bits - 3;
  std::vector<int> wired_weights = {0, 1};
  if (md_bits + mr_bits > 2) wired_weights.push_back(md_bits + mr_bits - 1);

  std::cout << "md_bits = " << md_bits << "\n"
            << "mr_bits = " << mr_bits << "\n"
            << "pairs = " << (std::uint64_t{1} << (md_bits + mr_bits)) << "\n";
  if (span.width() > 0) std::cout << "cra_lo = " << span.low << "\n" << "cra_hi = " << span.high << "\n";
  std::cout << "cra_width = " << span.width() << "\n"
            << "expected_width = " << expected << "\n";
  for (int weight : wired_weights)
    std::cout << "c" << weight << "_always_zero = " << span.always_zero(weight) << "\n";

  int status = as_expected;
  if (span.width() != expected) {
    std::cerr << "elv_model: CRA width " << span.width() << " differs from n+m-3 = " << expected << " for "
              << md_bits << "x" << mr_bits << "\n";
    status = differs;
  }
  // P0 and P1 are taken from S and the top bit from the last CRA carry, so a carry there would be lost
  for (int weight : wired_weights)
    if (!span.always_zero(weight)) {
      std::cerr << "elv_model: C(" << weight << ") can be 1 for " << md_bits << "x" << mr_bits << "\n";
      status = differs;
    }
  return status;
}

// CHECK
int run_check(const Command& command) {
  const std::vector<std::string>& arguments = command.arguments;
  expect_arguments(arguments, 1);
  int bits = parse_bits(arguments[1], "N");
  limit_search(bits, bits);
  model::SliceTable table = load_table(command.table_path);

  model::ProductCheck check = model::check_products(bits, bits, table);
  std::cout << "pairs = " << check.pairs << "\n"
            << "wrong_products_" << bits << " = " << check.wrong << "\n";
  if (check.wrong == 0) return as_expected;

  std::cerr << "elv_model: " << check.wrong << " wrong products, first MD=" << check.first_md
            << " MR=" << check.first_mr << " gives P=" << check.first_product << ", expected "
            << check.first_md * check.first_mr << "\n";
  return differs;
}

// VECTORS
int run_vectors(const Command& command) {
  const std::vector<std::string>& arguments = command.arguments;
  if (command.table_path) throw UsageError("vectors takes no --table");
  expect_arguments(arguments, 3);
  int bits = parse_bits(arguments[1], "N");
  auto seed = static_cast<std::mt19937::result_type>(parse(arguments[2], "SEED", 0, 4294967295UL));
  unsigned long count = parse(arguments[3], "COUNT", 0, max_count);

  model::Word mask = (model::Word{1} << bits) - 1;
  model::Word top = model::Word{1} << (bits - 1);
  std::vector<std::pair<model::Word, model::Word>> pairs = {{0, 0}, {top | 1, mask}};

  // Raw engine output keeps the list the same under every standard library.
  std::mt19937 generator(seed);
  for (unsigned long index = 0; index < count; ++index) {
    model::Word md = generator() & mask;
    model::Word mr = generator() & mask;
    pairs.emplace_back(md, mr);
  }

  std::string out = "# Generated by elv_model vectors " + arguments[1] + " " + arguments[2] + " " + arguments[3] +
                    " (columns MD MR P)\n";
  for (auto [md, mr] : pairs) {
    model::Word result = model::product(md, mr, bits, bits);
    if (result != md * mr)
      throw std::runtime_error("the row model gives P=" + std::to_string(result) + " for MD=" + std::to_string(md) +
                               " MR=" + std::to_string(mr));
    out += std::to_string(md) + " " + std::to_string(mr) + " " + std::to_string(result) + "\n";
  }
  std::cout << out;
  return as_expected;
}

// CENSUS
void print_count(const std::string& name, std::uint64_t total, std::uint64_t pairs) {
  std::cout << name << " = " << total << "\n"
            << name << "_avg = " << std::fixed << std::setprecision(3)
            << static_cast<double>(total) / static_cast<double>(pairs) << "\n";
}

int run_census(const Command& command) {
  const std::vector<std::string>& arguments = command.arguments;
  if (command.table_path) throw UsageError("census takes no --table");
  if (arguments.size() != 2 && arguments.size() != 4)
    throw UsageError("census takes N, or N MD MR, got " + std::to_string(arguments.size() - 1) + " arguments");
  int bits = parse_bits(arguments[1], "N");
  limit_search(bits, bits);

  model::Census census;
  if (arguments.size() == 4) {
    unsigned long top = (1UL << bits) - 1;
    model::Word md = parse(arguments[2], "MD", 0, top);
    model::Word mr = parse(arguments[3], "MR", 0, top);
    model::count_pair(census, md, mr, bits, bits);
    std::cout << "md = " << md << "\n" << "mr = " << mr << "\n";
  } else {
    census = model::take_census(bits, bits);
  }

  std::cout << "pairs = " << census.pairs << "\n";
  print_count("adding_rows", census.adding_rows, census.pairs);
  print_count("bypassing_rows", census.bypassing_rows, census.pairs);
  print_count("adding_slices", census.adding_slices(), census.pairs);
  for (int state = 0; state < 8; ++state) {
    std::string name = "state_s";
    for (int input = 2; input >= 0; --input) name += std::to_string(state >> input & 1);  // SI CI A
    print_count(name, census.adding_states[state], census.pairs);
  }
  print_count("adding_ki_high", census.adding_ki, census.pairs);
  print_count("bypassing_slices", census.bypassing_slices, census.pairs);
  print_count("bypass_si_pulses", census.bypass_si_pulses, census.pairs);
  print_count("bypass_ci_pulses", census.bypass_ci_pulses, census.pairs);
  return as_expected;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> arguments(argv + 1, argv + argc);
  try {
    if (arguments.empty()) throw UsageError("no command given");
    Command command = take_options(arguments);
    const std::string& name = command.arguments[0];
    if (name == "width") return run_width(command);
    if (name == "check") return run_check(command);
    if (name == "vectors") return run_vectors(command);
    if (name == "census") return run_census(command);
    throw UsageError("unknown command '" + name + "'");
  } catch (const UsageError& error) {
    std::cerr << "elv_model: " << error.what() << "\n" << usage;
    return usage_error;
  } catch (const model::TableRefused& error) {
    std::cerr << "elv_model: slice table refused: " << error.what() << "\n";
    return table_refused;
  } catch (const model::TableUnreadable& error) {
    std::cerr << "elv_model: " << error.what() << "\n";
    return unreadable;
  } catch (const std::exception& error) {
    std::cerr << "elv_model: " << error.what() << "\n";
    return failed;
  }
}
