#include "model/census.hpp"

#include <numeric>

namespace model {

std::uint64_t Census::adding_slices() const {
  return std::accumulate(adding_states.begin(), adding_states.end(), std::uint64_t{0});
}

void count_pair(Census& census, Word md, Word mr, int md_bits, int mr_bits) {
  ++census.pairs;
  final_vectors(md, mr, md_bits, mr_bits, ideal_table(), [&](int row, int weight, const SliceInputs& cell) {
    if (weight == row) ++(cell.m ? census.adding_rows : census.bypassing_rows);
    if (cell.m) {
      ++census.adding_states[cell.si << 2 | cell.ci << 1 | cell.a];
      census.adding_ki += cell.ki;
      return;
    }
    ++census.bypassing_slices;
    census.bypass_si_pulses += cell.si;
    census.bypass_ci_pulses += cell.ci;
  });
}

Census take_census(int md_bits, int mr_bits) {
  Census census;
  for (Word md = 0; md < (Word{1} << md_bits); ++md)
    for (Word mr = 0; mr < (Word{1} << mr_bits); ++mr) count_pair(census, md, mr, md_bits, mr_bits);
  return census;
}

}  // namespace model
