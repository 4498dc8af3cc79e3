#include "model/array.hpp"

#include <iostream>
#include <sstream>
#include <string>

namespace {

int failures = 0;
std::string cases;  // tests/cases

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

void test_end_slice_drives_top_carry() {
  model::Vectors out = model::apply_row({0, 0b1000'0000}, 3, 4, 0b1111, false);
  expect(out.carry == 0, "a dormant row's end slice does not drive C(i+N) from a KO of 0");
}

void test_observer_sees_every_slice() {
  std::vector<std::pair<int, int>> seen;
  model::final_vectors(9, 5, 4, 4, model::ideal_table(), [&](int row, int weight, const model::SliceInputs& cell) {
    seen.emplace_back(row, weight);
    expect(cell.m == (row == 0 || row == 2), "row " + std::to_string(row) + " shows M=" + std::to_string(cell.m));
  });
  expect(seen.size() == 16, "the observer saw " + std::to_string(seen.size()) + " slices of 16");
  for (std::size_t index = 0; index < seen.size(); ++index) {
    int row = static_cast<int>(index / 4);
    expect(seen[index] == std::make_pair(row, row + static_cast<int>(index % 4)),
           "slice " + std::to_string(index) + " is not row " + std::to_string(row) + " from its LSB up");
  }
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

// SLICE TABLE
model::SliceTable parse(const std::string& text) {
  std::istringstream in(text);
  return model::parse_table(in, "text");
}

std::string ideal_lines() {
  std::string text;
  for (int index = 0; index < model::slice_states; ++index) {
    model::SliceInputs in = model::state_inputs(index);
    model::SliceOutputs out = model::ideal_table().outputs[index];
    for (int field : {in.si, in.ci, in.a, in.ki, in.m, out.so, out.co, out.ko}) text += std::to_string(field) + " ";
    text.back() = '\n';
  }
  return text;
}

bool same(const model::SliceTable& left, const model::SliceTable& right) {
  for (int index = 0; index < model::slice_states; ++index)
    if (left.outputs[index] != right.outputs[index]) return false;
  return true;
}

model::SliceTable with_entry(const model::SliceInputs& inputs, const model::SliceOutputs& outputs) {
  model::SliceTable table = model::ideal_table();
  table.outputs[model::state_index(inputs)] = outputs;
  return table;
}

void test_state_order() {
  expect(model::state_index({1, 0, 0, 0, 0}) == 1 && model::state_index({0, 0, 0, 0, 1}) == 16,
         "SI is not bit 0 or M not bit 4 of a state");
  for (int index = 0; index < model::slice_states; ++index)
    expect(model::state_index(model::state_inputs(index)) == index, "state " + std::to_string(index) + " round trip");
  expect(model::state_name(22) == "SI=0 CI=1 A=1 KI=0 M=1", "state 22 is named " + model::state_name(22));
}

void test_ideal_entries() {
  const model::SliceTable& ideal = model::ideal_table();
  expect(ideal({1, 1, 0, 0, 1}) == model::SliceOutputs{0, 0, 1}, "ideal 1+1+0 with KI=0");
  expect(ideal({1, 0, 1, 1, 1}) == model::SliceOutputs{0, 1, 1}, "ideal 1+0+1 with KI=1");
  expect(ideal({1, 1, 1, 0, 1}) == model::SliceOutputs{1, 0, 1}, "ideal 1+1+1 with KI=0");
  expect(ideal({0, 0, 1, 1, 1}) == model::SliceOutputs{1, 1, 0}, "ideal 0+0+1 with KI=1");
  expect(ideal({1, 0, 1, 1, 0}) == model::SliceOutputs{1, 0, 0}, "dormant SI=1 CI=0 does not pass through");
  expect(ideal({0, 1, 1, 1, 0}) == model::SliceOutputs{0, 1, 0}, "dormant SI=0 CI=1 does not pass through");
}

void test_table_files() {
  expect(same(model::read_table(cases + "/table_ideal.txt"), model::ideal_table()), "table_ideal.txt is not the BK rule");
  expect(same(model::read_table(cases + "/table_shuffled.txt"), model::ideal_table()),
         "table_shuffled.txt is not the BK rule");
  expect(same(parse("# SI CI A KI M SO CO KO\n" + ideal_lines()), model::ideal_table()), "ideal text");

  std::string spaced = ideal_lines();
  spaced.replace(0, 1, "\t 0 ");
  expect(same(parse(spaced), model::ideal_table()), "tabs and extra spaces between fields were refused");
}

// refused TEXT WHERE: parsing TEXT must fail with a message that starts with WHERE
void refused(const std::string& text, const std::string& where, const std::string& what) {
  try {
    parse(text);
    expect(false, what + " was accepted");
  } catch (const model::TableRefused& error) {
    std::string message = error.what();
    expect(message.rfind(where, 0) == 0, what + " gave '" + message + "'");
  }
}

void test_table_refusals() {
  std::string lines = ideal_lines();
  std::string first = lines.substr(0, lines.find('\n') + 1);
  std::string rest = lines.substr(first.size());

  refused("", "text: no data line", "an empty table");
  refused("# SI CI A KI M SO CO KO\n", "text: no data line", "a table of comments");
  refused(rest, "text:31: the file ends with 31 of 32 input states, SI=0 CI=0 A=0 KI=0 M=0 missing", "31 states");
  refused(rest.substr(rest.find('\n') + 1), "text:30: the file ends with 30 of 32", "30 states");
  refused(first + first + rest, "text:2: SI=0 CI=0 A=0 KI=0 M=0 repeats line 1", "a repeated state");
  refused(lines + first, "text:33: SI=0 CI=0 A=0 KI=0 M=0 repeats line 1", "a 33rd line");
  refused("0 0 0 0 0 0 0\n" + rest, "text:1: 7 fields", "7 fields");
  refused("0 0 0 0 0 0 0 0 0\n" + rest, "text:1: 9 fields", "9 fields");
  refused("0 0 0 0 0 0 0 2\n" + rest, "text:1: KO is '2'", "a KO of 2");
  refused("0 0 0 0 0 0 0 00\n" + rest, "text:1: KO is '00'", "a KO of 00");
  refused("0 0 0 0 0 0 0 -\n" + rest, "text:1: KO is '-'", "a KO of -");
  refused("x 0 0 0 0 0 0 0\n" + rest, "text:1: SI is 'x'", "an SI of x");
  refused("0,0,0,0,0,0,0,0\n" + rest, "text:1: 1 field", "commas");
  refused(first + "\n" + rest, "text:2: blank line", "a blank line");
  refused("0 0 0 0 0 0 0 0\r\n" + rest, "text:1: the line ends in a carriage return", "a CRLF line");
  refused(" # comment\n" + lines, "text:1: 2 fields", "an indented comment");
}

void test_table_unreadable() {
  for (std::string path : {cases + "/nokit_table.txt", cases}) {
    try {
      model::read_table(path);
      expect(false, path + " was read as a table");
    } catch (const model::TableUnreadable& error) {
      expect(std::string(error.what()).find(path) != std::string::npos, "message '" + std::string(error.what()) + "'");
    }
  }
}

// TABLE PATH
void test_one_wrong_entry() {
  model::SliceTable table = model::read_table(cases + "/table_one_wrong.txt");
  expect(table({1, 0, 0, 0, 1}) == model::SliceOutputs{1, 1, 0}, "table_one_wrong.txt entry");

  model::CraSpan span = model::find_cra_span(4, 4, table);
  expect(span.width() == 6 && span.low == 1 && !span.always_zero(1), "one wrong entry gives a 4x4 span of " +
                                                                         std::to_string(span.low) + ".." +
                                                                         std::to_string(span.high));
  model::ProductCheck check = model::check_products(8, 8, table);
  expect(check.wrong == 54634 && check.first_md == 2 && check.first_mr == 6 && check.first_product == 16,
         "one wrong entry gives " + std::to_string(check.wrong) + " wrong products, first " +
             pair_name(check.first_md, check.first_mr));
}

void test_dormant_row_follows_table() {
  model::SliceTable table = with_entry({1, 0, 0, 0, 0}, {0, 0, 0});
  expect(model::product(2, 1, 2, 2) == 2, "MD=2 MR=1 by the ideal table");
  expect(model::product(2, 1, 2, 2, table) == 0, "a dormant row did not follow its SO entry");
}

void test_lateral_carry_follows_table() {
  model::SliceTable table = with_entry({1, 0, 0, 0, 1}, {1, 0, 1});
  model::Vectors two_cells = model::apply_row({0b0100, 0}, 2, 2, 0, true, table);
  expect(two_cells.sum == 0b0100 && two_cells.carry == 0b1000, "KO of weight 2 does not reach the CO of weight 3");
  model::Vectors one_cell = model::apply_row({0b0100, 0}, 2, 1, 0, true, table);
  expect(one_cell.sum == 0b0100 && one_cell.carry == 0b1000, "the end slice does not pass KO down as C(i+N)");
}

void test_lowest_cell_sees_no_lateral_carry() {
  model::SliceTable table = with_entry({0, 0, 0, 1, 1}, {1, 1, 1});
  model::Vectors out = model::apply_row({}, 0, 4, 0, true, table);
  expect(out.sum == 0 && out.carry == 0, "the LSB cell saw KI=1");
}

void test_sum_fault_of_sf_cold() {
  model::SliceTable table = with_entry({1, 1, 1, 0, 1}, {0, 0, 1});
  table.outputs[model::state_index({1, 1, 1, 1, 1})] = {0, 1, 1};
  model::ProductCheck check = model::check_products(8, 8, table);
  expect(check.wrong > 0, "SO=0 at SI=CI=A=1 gives no wrong product");
  expect(model::find_cra_span(8, 8, table).width() == 13, "SO=0 at SI=CI=A=1 changes the 8x8 CRA width");
}

void test_resolve_wires_the_array() {
  expect(model::resolve({0b0100, 0b0100}, 4) == 0b1000, "the CRA drops its carry out");
  expect(model::resolve({0b0011, 0b0000}, 4) == 0b0011, "P0 and P1 are not S(0) and S(1)");
  expect(model::resolve({0b0000, 0b0010}, 4) == 0, "a carry at C(1) reaches P");
  expect(model::resolve({0b1000, 0b1000}, 4) == 0, "the top weight's S or C reaches P");
  expect(model::resolve({0b0001, 0b0000}, 1) == 0b1, "a 1-bit product is not S(0)");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::cerr << "usage: elv_model_array_test CASES\n";
    return 2;
  }
  cases = argv[1];

  test_bypass_row_passes_vectors();
  test_first_row_copies_multiplicand();
  test_lowest_cell_clears_its_carry();
  test_carry_moves_up_one_weight();
  test_end_slice_drives_top_carry();
  test_observer_sees_every_slice();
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
  test_resolve_wires_the_array();
  test_state_order();
  test_ideal_entries();
  test_table_files();
  test_table_refusals();
  test_table_unreadable();
  test_one_wrong_entry();
  test_dormant_row_follows_table();
  test_lateral_carry_follows_table();
  test_lowest_cell_sees_no_lateral_carry();
  test_sum_fault_of_sf_cold();

  if (failures) std::cerr << failures << " failures\n";
  else std::cout << "model array tests passed\n";
  return failures ? 1 : 0;
}
