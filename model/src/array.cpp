#include "model/array.hpp"

namespace model {

namespace {

int bit(Word vector, int weight) { return static_cast<int>((vector >> weight) & 1); }

Word with_bit(Word vector, int weight, int value) {
  Word mask = Word{1} << weight;
  return value ? vector | mask : vector & ~mask;
}

}  // namespace

Vectors apply_row(const Vectors& in, int row, int md_bits, Word md, bool multiplier_bit, const SliceTable& table,
                  const SliceObserver& observe) {
  Vectors out = in;
  int lateral_carry = 0;  // KI of the LSB cell, tied low by elv_end
  for (int weight = row; weight < row + md_bits; ++weight) {
    SliceInputs cell{bit(in.sum, weight), bit(in.carry, weight), bit(md, weight - row), lateral_carry, multiplier_bit};
    if (observe) observe(row, weight, cell);
    const SliceOutputs& result = table(cell);
    out.sum = with_bit(out.sum, weight, result.so);
    out.carry = with_bit(out.carry, weight, result.co);
    lateral_carry = result.ko;
  }
  out.carry = with_bit(out.carry, row + md_bits, lateral_carry);
  return out;
}

std::vector<Vectors> trace(Word md, Word mr, int md_bits, int mr_bits, const SliceTable& table) {
  std::vector<Vectors> rows;
  Vectors vectors;
  for (int row = 0; row < mr_bits; ++row) {
    vectors = apply_row(vectors, row, md_bits, md, bit(mr, row), table);
    rows.push_back(vectors);
  }
  return rows;
}

Vectors final_vectors(Word md, Word mr, int md_bits, int mr_bits, const SliceTable& table,
                      const SliceObserver& observe) {
  Vectors vectors;
  for (int row = 0; row < mr_bits; ++row)
    vectors = apply_row(vectors, row, md_bits, md, bit(mr, row), table, observe);
  return vectors;
}

Word resolve(const Vectors& vectors, int product_bits) {
  // P0 and P1 are wired from S, and the top bit is the CRA's carry out, as in the array
  Word result = vectors.sum & 0b11 & ((Word{1} << product_bits) - 1);
  if (product_bits <= 2) return result;
  int carry = 0;
  for (int weight = 2; weight < product_bits - 1; ++weight) {
    int s = bit(vectors.sum, weight);
    int c = bit(vectors.carry, weight);
    result = with_bit(result, weight, s ^ c ^ carry);
    carry = (s & c) | (s & carry) | (c & carry);
  }
  return with_bit(result, product_bits - 1, carry);
}

Word product(Word md, Word mr, int md_bits, int mr_bits, const SliceTable& table) {
  return resolve(final_vectors(md, mr, md_bits, mr_bits, table), md_bits + mr_bits);
}

CraSpan find_cra_span(int md_bits, int mr_bits, const SliceTable& table) {
  CraSpan span;
  for (Word md = 0; md < (Word{1} << md_bits); ++md)
    for (Word mr = 0; mr < (Word{1} << mr_bits); ++mr)
      span.carry_weights |= final_vectors(md, mr, md_bits, mr_bits, table).carry;

  for (int weight = 0; weight < 64; ++weight) {
    if (!bit(span.carry_weights, weight)) continue;
    if (span.low < 0) span.low = weight;
    span.high = weight;
  }
  return span;
}

ProductCheck check_products(int md_bits, int mr_bits, const SliceTable& table) {
  ProductCheck check;
  for (Word md = 0; md < (Word{1} << md_bits); ++md)
    for (Word mr = 0; mr < (Word{1} << mr_bits); ++mr) {
      ++check.pairs;
      Word result = product(md, mr, md_bits, mr_bits, table);
      if (result == md * mr) continue;
      if (check.wrong++ == 0) {
        check.first_md = md;
        check.first_mr = mr;
        check.first_product = result;
      }
    }
  return check;
}

}  // namespace model
