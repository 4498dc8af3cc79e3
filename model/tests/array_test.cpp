#include "model/array.hpp"

#include <iostream>
#include <string>

namespace {

int failures = 0;

void expect(bool condition, const std::string& what) {
  if (condition) return;
  std::cerr << "FAIL: " << what << "\n";
  ++failures;
}

std::string pair_name(model::Word md, model::Word mr) {
  return "MD=" + std::to_string(md) + " MR=" + std::to_string(mr);
}

// ROW RULE
void test_bypass_row_passes_vectors() {
  model::Vectors in{0b1011'0110, 0b0100'1000};
  model::Vectors out = model::apply_row(in, 3, 4, 0b1111, false);
  expect(out.sum == in.sum && out.carry == in.carry, "a row with MR(i)=0 changes S or C");
}

void test_first_row_copies_multiplicand() {
  for (model::Word md = 0; md < 256; ++md) {
    model::Vectors out = model::apply_row({}, 0, 8, md, true);
    expect(out.sum == md && out.carry == 0, "row 0 does not give S=MD, C=0 for MD=" + std::to_string(md));
  }
}

void test_lowest_cell_clears_its_carry() {
  model::Vectors out = model::apply_row({0, 0b0100}, 2, 4, 0, true);
  expect(out.sum == 0b0100 && out.carry == 0, "the cell at weight i does not pass C(i)=0");
}

void test_carry_moves_up_one_weight() {
  model::Vectors out = model::apply_row({0b0010, 0}, 1, 4, 0b0001, true);
  expect(out.sum == 0 && out.carry == 0b0100, "k(w+1) does not reach C(w+1)");
}

// TRACES
void test_design_review_trace() {
  std::vector<model::Vectors> rows = model::trace(15, 15, 4, 4);
  const model::Word expected[] = {15, 45, 105, 225};
  expect(rows.size() == 4, "15x15 trace does not have four rows");
  for (std::size_t row = 0; row < rows.size(); ++row)
    expect(rows[row].sum + rows[row].carry == expected[row],
           "15x15 after row " + std::to_string(row) + " gives " + std::to_string(rows[row].sum + rows[row].carry));
}

void test_partial_products(int bits) {
  for (model::Word md = 0; md < (model::Word{1} << bits); ++md)
    for (model::Word mr = 0; mr < (model::Word{1} << bits); ++mr) {
      std::vector<model::Vectors> rows = model::trace(md, mr, bits, bits);
      for (int row = 0; row < bits; ++row) {
        model::Word low_bits = mr & ((model::Word{2} << row) - 1);
        model::Word row_msb = model::Word{1} << (row + bits);
        if (rows[row].sum + rows[row].carry != md * low_bits) {
          expect(false, pair_name(md, mr) + " after row " + std::to_string(row) + " is not MD*MR[0:i]");
          return;
        }
        if (row + 1 < bits && (rows[row].sum & row_msb)) {
          expect(false, pair_name(md, mr) + " gives the next row's MSB cell S=1");
          return;
        }
      }
    }
}

// CRA SPAN
void test_span(int md_bits, int mr_bits, int low, int high) {
  std::string shape = std::to_string(md_bits) + "x" + std::to_string(mr_bits);
  model::CraSpan span = model::find_cra_span(md_bits, mr_bits);
  expect(span.low == low && span.high == high,
         shape + " span is " + std::to_string(span.low) + ".." + std::to_string(span.high));
  expect(span.width() == md_bits + mr_bits - 3, shape + " width is " + std::to_string(span.width()));
  for (int weight : {0, 1, md_bits + mr_bits - 1})
    expect(span.always_zero(weight), shape + " C(" + std::to_string(weight) + ") can be 1");
}

void test_empty_span() {
  model::CraSpan span = model::find_cra_span(1, 1);
  expect(span.width() == 0 && span.low == -1, "1x1 has a carry");
}

// PRODUCTS
void test_products(int bits, std::uint64_t pairs) {
  model::ProductCheck check = model::check_products(bits, bits);
  expect(check.pairs == pairs, std::to_string(bits) + "-bit check covered " + std::to_string(check.pairs) + " pairs");
  expect(check.wrong == 0, std::to_string(check.wrong) + " wrong " + std::to_string(bits) + "-bit products");
}

void test_resolve_keeps_overflow() {
  model::Vectors vectors{0b1000, 0b1000};
  expect(model::resolve(vectors, 4) == 0b10000, "the CRA drops its carry out");
}

}  // namespace

int main() {
  test_bypass_row_passes_vectors();
  test_first_row_copies_multiplicand();
  test_lowest_cell_clears_its_carry();
  test_carry_moves_up_one_weight();
  test_design_review_trace();
  test_partial_products(4);
  test_partial_products(8);
  test_span(4, 4, 2, 6);
  test_span(8, 8, 2, 14);
  test_span(4, 8, 2, 10);
  test_span(8, 4, 2, 10);
  test_empty_span();
  test_products(4, 256);
  test_products(8, 65536);
  test_resolve_keeps_overflow();

  if (failures) std::cerr << failures << " failures\n";
  else std::cout << "model array tests passed\n";
  return failures ? 1 : 0;
}
