#include "model/table.hpp"

#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <vector>

namespace model {

namespace {

const char* const column_names[] = {"SI", "CI", "A", "KI", "M", "SO", "CO", "KO"};
constexpr std::size_t columns = 8;

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> fields;
  std::size_t start = line.find_first_not_of(" \t");
  while (start != std::string::npos) {
    std::size_t stop = line.find_first_of(" \t", start);
    fields.push_back(line.substr(start, stop - start));
    start = line.find_first_not_of(" \t", stop);
  }
  return fields;
}

}  // namespace

int state_index(const SliceInputs& inputs) {
  return inputs.si | inputs.ci << 1 | inputs.a << 2 | inputs.ki << 3 | inputs.m << 4;
}

SliceInputs state_inputs(int index) {
  return {index & 1, index >> 1 & 1, index >> 2 & 1, index >> 3 & 1, index >> 4 & 1};
}

std::string state_name(int index) {
  std::string name;
  for (int column = 0; column < 5; ++column) {
    if (column) name += " ";
    name += std::string(column_names[column]) + "=" + std::to_string(index >> column & 1);
  }
  return name;
}

SliceOutputs ideal_outputs(const SliceInputs& in) {
  if (!in.m) return {in.si, in.ci, 0};
  return {in.si ^ in.ci ^ in.a, in.ki, (in.si & in.ci) | (in.si & in.a) | (in.ci & in.a)};
}

const SliceTable& ideal_table() {
  static const SliceTable table = [] {
    SliceTable ideal;
    for (int index = 0; index < slice_states; ++index) ideal.outputs[index] = ideal_outputs(state_inputs(index));
    return ideal;
  }();
  return table;
}

// PARSER
SliceTable parse_table(std::istream& in, const std::string& name) {
  SliceTable table;
  std::array<int, slice_states> line_of_state{};  // 0 until the state is seen
  int states = 0;
  int number = 0;
  std::string line;

  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line[0] == '#') continue;
    std::string where = name + ":" + std::to_string(number) + ": ";

    if (!line.empty() && line.back() == '\r') throw TableRefused(where + "the line ends in a carriage return");
    std::vector<std::string> fields = split(line);
    if (fields.empty()) throw TableRefused(where + "blank line, expected 8 fields (SI CI A KI M SO CO KO)");
    if (fields.size() != columns)
      throw TableRefused(where + std::to_string(fields.size()) + (fields.size() == 1 ? " field" : " fields") +
                         ", expected 8 (SI CI A KI M SO CO KO)");

    int bits[columns];
    for (std::size_t column = 0; column < columns; ++column) {
      if (fields[column] != "0" && fields[column] != "1")
        throw TableRefused(where + column_names[column] + " is '" + fields[column] + "', expected 0 or 1");
      bits[column] = fields[column][0] - '0';
    }

    int index = state_index({bits[0], bits[1], bits[2], bits[3], bits[4]});
    if (line_of_state[index])
      throw TableRefused(where + state_name(index) + " repeats line " + std::to_string(line_of_state[index]));
    line_of_state[index] = number;
    table.outputs[index] = {bits[5], bits[6], bits[7]};
    ++states;
  }
  if (in.bad()) throw TableUnreadable("cannot read " + name);

  if (states == 0) throw TableRefused(name + ": no data line, expected one for each of the 32 input states");
  if (states < slice_states) {
    int missing = 0;
    while (line_of_state[missing]) ++missing;
    throw TableRefused(name + ":" + std::to_string(number) + ": the file ends with " + std::to_string(states) +
                       " of 32 input states, " + state_name(missing) + " missing" +
                       (slice_states - states > 1 ? " with " + std::to_string(slice_states - states - 1) + " more" : ""));
  }
  return table;
}

SliceTable read_table(const std::string& path) {
  std::error_code error;
  if (std::filesystem::is_directory(path, error)) throw TableUnreadable("cannot read " + path + ": a directory");
  std::ifstream in(path);
  if (!in) throw TableUnreadable("cannot open " + path + ": " + std::strerror(errno));
  return parse_table(in, path);
}

}  // namespace model
