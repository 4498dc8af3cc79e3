#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>

#include "elv_bkfa.hpp"
#include "row_cell.hpp"
#include "geom/layers.hpp"

namespace {

using namespace cells;
namespace layers = geom::layers;

int failures = 0;

void expect(bool condition, const std::string& what) {
  if (condition) return;
  std::cerr << "FAIL: " << what << "\n";
  ++failures;
}

// runs action and expects it to throw E with a message that contains needle, or to pass if needle is empty
template <typename E = std::runtime_error>
void expect_error(const std::string& what, const std::function<void()>& action, const std::string& needle) {
  try {
    action();
    expect(needle.empty(), what + ": no error");
  } catch (const E& error) {
    expect(!needle.empty(), what + ": unexpected error " + error.what());
    expect(std::string(error.what()).find(needle) != std::string::npos,
           what + ": message '" + error.what() + "' lacks '" + needle + "'");
  } catch (const std::exception& error) {
    expect(false, what + ": error of the wrong kind, " + error.what());
  }
}

// a bit slice frame with every vector pin on its track, SO moved by so_shift and widened by so_growth
Cell slice(Coord width, Coord so_shift = 0, Coord so_growth = 0) {
  Cell cell("test_slice");
  draw_frame(cell, width);
  for (const VectorTrack& track : vector_tracks) {
    Coord x = track.x + (track.net == "SO" ? so_shift : 0);
    Coord half = metal3_pin_width / 2 + (track.net == "SO" ? so_growth : 0);
    std::string net(track.net);
    cell.pin(layers::Metal3, {x - half, metal3_pin_inset, x + half, cell_height - metal3_pin_inset}, net);
  }
  for (auto [net, y] : {std::pair{"M", track_m}, {"MB", track_mb}, {"CE", track_ce}, {"SE", track_se}})
    cell.pin(layers::Metal2, {0, y - rules::Mn_a / 2, width, y + rules::Mn_a / 2}, net);
  return cell;
}

// a bit slice with one more piece of Metal2
Cell with_metal2(const geom::Rect& box) {
  Cell cell = slice(bit_pitch);
  cell.add(layers::Metal2, box);
  return cell;
}

constexpr Coord edge = rules::Mn_b / 2;
constexpr Coord grid = rules::grid;

// a row cell frame of the given sites with one more piece of Metal2
Cell row_with_metal2(int sites, const geom::Rect& box) {
  Cell cell("test_row");
  draw_frame(cell, sites * site_width);
  cell.add(layers::Metal2, box);
  return cell;
}

}  // namespace

int main() {
  // BIT SLICE CHECK
  expect_error("pins on their tracks", [] { check_bit_slice(slice(bit_pitch)); }, "");
  expect_error("SO one grid right", [] { check_bit_slice(slice(bit_pitch, rules::grid)); }, "Metal3 pin SO");
  expect_error("SO one grid left", [] { check_bit_slice(slice(bit_pitch, -rules::grid)); }, "Metal3 pin SO");
  expect_error("SO wider on its track", [] { check_bit_slice(slice(bit_pitch, 0, rules::grid)); }, "Metal3 pin SO");
  expect_error("one site wider", [] { check_bit_slice(slice(bit_pitch + site_width)); }, "bit pitch");
  expect_error("one site narrower", [] { check_bit_slice(slice(bit_pitch - site_width)); }, "bit pitch");
  expect_error("KO on Metal3",
               [] {
                 Cell cell = slice(bit_pitch);
                 cell.pin(layers::Metal3, {1000, metal3_pin_inset, 1200, cell_height - metal3_pin_inset}, "KO");
                 check_bit_slice(cell);
               },
               "Metal3 pin KO is not a vector");
  expect_error("no outline", [] { check_bit_slice(Cell("empty")); }, "no outline");

  // ROW TRACKS AND EDGE CLEARANCE
  expect_error("CE one grid up",
               [] {
                 Cell cell("test_slice");
                 draw_frame(cell, bit_pitch);
                 for (auto [net, y] : {std::pair{"M", track_m}, {"MB", track_mb}, {"CE", track_ce + grid}, {"SE", track_se}})
                   cell.pin(layers::Metal2, {0, y - rules::Mn_a / 2, bit_pitch, y + rules::Mn_a / 2}, net);
                 check_row_tracks(cell);
               },
               "Metal2 pin CE spans");
  expect_error("no SE track",
               [] {
                 Cell cell("test_slice");
                 draw_frame(cell, bit_pitch);
                 for (auto [net, y] : {std::pair{"M", track_m}, {"MB", track_mb}, {"CE", track_ce}})
                   cell.pin(layers::Metal2, {0, y - rules::Mn_a / 2, bit_pitch, y + rules::Mn_a / 2}, net);
                 check_row_tracks(cell);
               },
               "no Metal2 pin SE");
  expect_error("Metal2 at the left clearance", [] { check_row_tracks(with_metal2({edge, 600, 1000, 800})); }, "");
  expect_error("Metal2 one grid inside the left clearance",
               [] { check_row_tracks(with_metal2({edge - grid, 600, 1000, 800})); }, "of an edge");
  expect_error("Metal2 at the right clearance",
               [] { check_row_tracks(with_metal2({2000, 600, bit_pitch - edge, 800})); }, "");
  expect_error("Metal2 one grid inside the right clearance",
               [] { check_row_tracks(with_metal2({2000, 600, bit_pitch - edge + grid, 800})); }, "of an edge");
  expect_error("Metal2 at the top clearance",
               [] { check_row_tracks(with_metal2({2000, cell_height - edge - 200, 3000, cell_height - edge})); }, "");
  expect_error("Metal2 one grid inside the top clearance",
               [] { check_row_tracks(with_metal2({2000, cell_height - edge - 200, 3000, cell_height - edge + grid})); },
               "of an edge");
  expect_error("Metal2 at the bottom clearance", [] { check_row_tracks(with_metal2({2000, edge, 3000, edge + 200})); },
               "");
  expect_error("Metal2 one grid inside the bottom clearance",
               [] { check_row_tracks(with_metal2({2000, edge - grid, 3000, edge + 200})); }, "of an edge");
  expect_error("KO from the left edge on the carry track",
               [] {
                 Cell cell = slice(bit_pitch);
                 cell.pin(layers::Metal2, {0, track_carry - rules::Mn_a / 2, 900, track_carry + rules::Mn_a / 2}, "KO");
                 check_row_tracks(cell);
               },
               "");
  expect_error("KO from the left edge one grid off the carry track",
               [] {
                 Cell cell = slice(bit_pitch);
                 cell.pin(layers::Metal2,
                          {0, track_carry - rules::Mn_a / 2 + grid, 900, track_carry + rules::Mn_a / 2 + grid}, "KO");
                 check_row_tracks(cell);
               },
               "of an edge");
  expect_error("KI from the left edge",
               [] {
                 Cell cell = slice(bit_pitch);
                 cell.pin(layers::Metal2, {0, track_carry - rules::Mn_a / 2, 900, track_carry + rules::Mn_a / 2}, "KI");
                 check_row_tracks(cell);
               },
               "of an edge");
  expect_error("elv_bkfa", [] { check_bit_slice(*build_elv_bkfa()); }, "");

  // ROW CELLS
  constexpr Coord row_width = 4 * site_width;
  expect_error("row Metal2 at the left clearance", [] { check_row_cell(row_with_metal2(4, {edge, 600, 1000, 800})); }, "");
  expect_error("row Metal2 one grid past the left clearance",
               [] { check_row_cell(row_with_metal2(4, {edge - grid, 600, 1000, 800})); }, "of an edge");
  expect_error("row Metal2 at the right clearance",
               [] { check_row_cell(row_with_metal2(4, {1000, 600, row_width - edge, 800})); }, "");
  expect_error("row Metal2 one grid past the right clearance",
               [] { check_row_cell(row_with_metal2(4, {1000, 600, row_width - edge + grid, 800})); }, "of an edge");
  expect_error("row Metal2 one grid past the top clearance",
               [] { check_row_cell(row_with_metal2(4, {1000, 3000, 1500, cell_height - edge + grid})); }, "of an edge");
  expect_error("row Metal2 one grid past the bottom clearance",
               [] { check_row_cell(row_with_metal2(4, {1000, edge - grid, 1500, 700})); }, "of an edge");
  expect_error("row pin on Metal2",
               [] {
                 Cell cell("test_row");
                 draw_frame(cell, row_width);
                 cell.pin(layers::Metal2, {1000, 1000, 1500, 1200}, "A");
                 check_row_cell(cell);
               },
               "pin A is not on Metal1");
  expect_error("row cell without an outline", [] { check_row_cell(Cell("test_row")); }, "no outline");
  expect_error("row cell half a site wider",
               [] {
                 Cell cell("test_row");
                 draw_frame(cell, row_width);
                 cell.add(layers::prBoundary, geom::Rect{0, 0, row_width + site_width / 2, cell_height});
                 check_row_cell(cell);
               },
               "not whole sites by the row height");
  expect_error("row cell one row and a bit high",
               [] {
                 Cell cell("test_row");
                 draw_frame(cell, row_width);
                 cell.add(layers::prBoundary, geom::Rect{0, 0, row_width, cell_height + 420});
                 check_row_cell(cell);
               },
               "not whole sites by the row height");
  expect_error("elv_dly_l1", [] { build_elv_dly("elv_dly_l1", 1000, false); }, "");
  expect_error("elv_dly_l4", [] { build_elv_dly("elv_dly_l4", 4000, false); }, "");
  expect_error("elv_c2", [] { build_elv_c2(false); }, "");
  expect_error("elv_c2r", [] { build_elv_c2r(false); }, "");

  // PLACEMENT LOOKUPS
  Placed placed = place_chain({Row::nmos, 0, {contact("a"), gate("MN1", 300), contact("b")}});
  expect_error<std::out_of_range>("misspelt node", [&] { placed.x.at("c"); }, "named c");
  expect_error<std::invalid_argument>("node placed twice", [&] { placed.x.add(placed.x); }, "placed twice");

  // GATE LENGTH
  Cell long_gate("long_gate");
  Placed base = place_chain({Row::pmos, 0, {contact("a"), gate("MP1", 150), contact("b")}});
  Placed longer = draw_chain(long_gate, {Row::pmos, 0, {contact("a"), gate("MP1", 150, 0, 260), contact("b")}});
  const Span& poly = longer.x.span("MP1");
  expect(poly.right - poly.left == 260, "a 260 nm gate spans 260 nm");
  expect(longer.x.at("b") - base.x.at("b") == 260 - rules::Gat_a, "the chain makes room for the longer gate");
  const auto& gates = long_gate.shapes().at(layers::GatPoly);
  expect(gates.size() == 1 && gates[0][2].x - gates[0][0].x == 260, "GatPoly is 260 nm wide");
  expect_error<std::invalid_argument>(
      "gate length off the 10 nm step",
      [] { place_chain({Row::nmos, 0, {contact("a"), gate("MN1", 300, 0, 135), contact("b")}}); }, "length 135");
  expect_error<std::invalid_argument>(
      "gate shorter than Gat.a",
      [] { place_chain({Row::nmos, 0, {contact("a"), gate("MN1", 300, 0, 120), contact("b")}}); }, "length 120");

  if (failures) {
    std::cerr << failures << " template checks failed\n";
    return 1;
  }
  std::cout << "template checks pass\n";
  return 0;
}
