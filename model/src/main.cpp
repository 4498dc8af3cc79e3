#include "model/array.hpp"

#include <charconv>
#include <cstdint>
#include <iostream>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr unsigned long max_bits = 16;
constexpr int max_search_bits = 20;  // MD and MR bits together, 2^20 pairs
constexpr unsigned long max_count = 1000000;

const char* const usage =
    "usage: elv_model width N M          CRA span over every N-bit MD and M-bit MR\n"
    "       elv_model check N            every NxN pair against MD*MR\n"
    "       elv_model vectors N SEED COUNT   operand list for a bench\n";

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

// WIDTH
int run_width(const std::vector<std::string>& arguments) {
  expect_arguments(arguments, 2);
  int md_bits = parse_bits(arguments[1], "N");
  int mr_bits = parse_bits(arguments[2], "M");
  limit_search(md_bits, mr_bits);

  model::CraSpan span = model::find_cra_span(md_bits, mr_bits);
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

  int status = 0;
  if (span.width() != expected) {
    std::cerr << "elv_model: CRA width " << span.width() << " differs from n+m-3 = " << expected << " for "
              << md_bits << "x" << mr_bits << "\n";
    status = 1;
  }
  // P0 and P1 are taken from S and the top bit from the last CRA carry, so a carry there would be lost
  for (int weight : wired_weights)
    if (!span.always_zero(weight)) {
      std::cerr << "elv_model: C(" << weight << ") can be 1 for " << md_bits << "x" << mr_bits << "\n";
      status = 1;
    }
  return status;
}

// CHECK
int run_check(const std::vector<std::string>& arguments) {
  expect_arguments(arguments, 1);
  int bits = parse_bits(arguments[1], "N");
  limit_search(bits, bits);

  model::ProductCheck check = model::check_products(bits, bits);
  std::cout << "pairs = " << check.pairs << "\n"
            << "wrong_products_" << bits << " = " << check.wrong << "\n";
  if (check.wrong == 0) return 0;

  std::cerr << "elv_model: " << check.wrong << " wrong products, first MD=" << check.first_md
            << " MR=" << check.first_mr << " gives P=" << check.first_product << ", expected "
            << check.first_md * check.first_mr << "\n";
  return 1;
}

// VECTORS
int run_vectors(const std::vector<std::string>& arguments) {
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
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  std::vector<std::string> arguments(argv + 1, argv + argc);
  try {
    if (arguments.empty()) throw UsageError("no command given");
    const std::string& command = arguments[0];
    if (command == "width") return run_width(arguments);
    if (command == "check") return run_check(arguments);
    if (command == "vectors") return run_vectors(arguments);
    throw UsageError("unknown command '" + command + "'");
  } catch (const UsageError& error) {
    std::cerr << "elv_model: " << error.what() << "\n" << usage;
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "elv_model: " << error.what() << "\n";
    return 1;
  }
}
