#pragma once
#include <array>
#include <istream>
#include <stdexcept>
#include <string>

namespace model {

struct SliceInputs {
  int si = 0, ci = 0, a = 0, ki = 0, m = 0;
};

struct SliceOutputs {
  int so = 0, co = 0, ko = 0;
  bool operator==(const SliceOutputs& other) const {
    return so == other.so && co == other.co && ko == other.ko;
  }
  bool operator!=(const SliceOutputs& other) const { return !(*this == other); }
};

constexpr int slice_states = 32;

// SI is bit 0 and M bit 4, the order in which the bkfa deck counts
int state_index(const SliceInputs& inputs);
SliceInputs state_inputs(int index);
std::string state_name(int index);  // "SI=1 CI=0 A=1 KI=0 M=1"

// SO, CO and KO of elv_bkfa for every input state
struct SliceTable {
  std::array<SliceOutputs, slice_states> outputs{};
  const SliceOutputs& operator()(const SliceInputs& inputs) const { return outputs[state_index(inputs)]; }
};

// the BK row rule, which an ideal slice follows
SliceOutputs ideal_outputs(const SliceInputs& inputs);
const SliceTable& ideal_table();

struct TableRefused : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct TableUnreadable : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// NAME names the source in every message
SliceTable parse_table(std::istream& in, const std::string& name);
SliceTable read_table(const std::string& path);

}  // namespace model
