#pragma once
#include <cstdint>
#include <functional>
#include <vector>

#include "model/table.hpp"

namespace model {

using Word = std::uint64_t;  // bit w holds weight w

struct Vectors {
  Word sum = 0;    // S
  Word carry = 0;  // C
};

// sees the inputs of every elv_bkfa slice as its row is applied, LSB cell first
using SliceObserver = std::function<void(int row, int weight, const SliceInputs& inputs)>;

// Every cell of the row follows the table, dormant (MR(i)=0) or not, and the end slice at weight
// i+N passes the MSB cell's KO down as C(i+N). Weights outside the row and its end slice pass unchanged.
Vectors apply_row(const Vectors& in, int row, int md_bits, Word md, bool multiplier_bit,
                  const SliceTable& table = ideal_table(), const SliceObserver& observe = nullptr);

// S and C leaving each row, row 0 first
std::vector<Vectors> trace(Word md, Word mr, int md_bits, int mr_bits, const SliceTable& table = ideal_table());
Vectors final_vectors(Word md, Word mr, int md_bits, int mr_bits, const SliceTable& table = ideal_table(),
                      const SliceObserver& observe = nullptr);

// The product as the array forms it: P0 = S(0) and P1 = S(1), a ripple CRA over weights 2 to
// product_bits - 2, and its carry out as the top bit. C(0), C(1) and anything at the top weight are
// not wired to P, so a slice that puts a bit there gives a wrong product.
Word resolve(const Vectors& vectors, int product_bits);
Word product(Word md, Word mr, int md_bits, int mr_bits, const SliceTable& table = ideal_table());

struct CraSpan {
  Word carry_weights = 0;  // weights at which the final C is 1 for some pair
  int low = -1;
  int high = -1;
  int width() const { return low < 0 ? 0 : high - low + 1; }
  bool always_zero(int weight) const { return ((carry_weights >> weight) & 1) == 0; }
};

CraSpan find_cra_span(int md_bits, int mr_bits, const SliceTable& table = ideal_table());

struct ProductCheck {
  std::uint64_t pairs = 0;
  std::uint64_t wrong = 0;
  Word first_md = 0, first_mr = 0, first_product = 0;  // first wrong pair
};

ProductCheck check_products(int md_bits, int mr_bits, const SliceTable& table = ideal_table());

}  // namespace model
