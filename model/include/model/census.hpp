#pragma once
#include <array>
#include <cstdint>

#include "model/array.hpp"

namespace model {

// What the elv_bkfa slices of the array see, summed over the pairs counted
struct Census {
  std::uint64_t pairs = 0;
  std::uint64_t adding_rows = 0;     // MR(i) = 1
  std::uint64_t bypassing_rows = 0;  // MR(i) = 0
  std::array<std::uint64_t, 8> adding_states{};  // adding slices by 4 SI + 2 CI + A
  std::uint64_t adding_ki = 0;                   // adding slices with KI = 1
  std::uint64_t bypassing_slices = 0;
  std::uint64_t bypass_si_pulses = 0;  // bypassing slices with SI = 1
  std::uint64_t bypass_ci_pulses = 0;  // bypassing slices with CI = 1

  std::uint64_t adding_slices() const;
};

void count_pair(Census& census, Word md, Word mr, int md_bits, int mr_bits);
Census take_census(int md_bits, int mr_bits);  // every pair

}  // namespace model
