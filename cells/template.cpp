#include "template.hpp"

#include <algorithm>
#include <stdexcept>

#include "geom/layers.hpp"

namespace cells {

namespace layers = geom::layers;

void box(Cell& cell, const geom::Layer& layer, Coord x0, Coord y0, Coord x1, Coord y1) {
  cell.add(layer, geom::Rect{std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)});
}

void centred(Cell& cell, const geom::Layer& layer, Coord x, Coord y, Coord width, Coord height) {
  box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2);
}

void draw_frame(Cell& cell, Coord width) {
  if (width <= 0 || width % site_width != 0)
    throw std::invalid_argument(cell.name() + ": width " + std::to_string(width) + " nm is not a whole number of sites");

  box(cell, layers::prBoundary, 0, 0, width, cell_height);
  cell.pin(layers::Metal1, {0, -rail_half, width, rail_half}, "VSS");
  cell.pin(layers::Metal1, {0, cell_height - rail_half, width, cell_height + rail_half}, "VDD");

  // WELLS AND IMPLANTS
  box(cell, layers::NWell, -nwell_overhang, nwell_bottom, width + nwell_overhang, nwell_top);
  box(cell, layers::pSD, -psd_overhang, -ptap_psd_half, width + psd_overhang, ptap_psd_half);
  box(cell, layers::pSD, -psd_overhang, pmos_psd_bottom, width + psd_overhang, pmos_psd_top);

  // TAP STRIPS
  box(cell, layers::Activ, 0, -tap_half, width, tap_half);
  box(cell, layers::Activ, 0, ntap_bottom, width, ntap_top);
  for (Coord x = tap_contact_first; x + rules::Cnt_a / 2 <= width; x += tap_contact_pitch) {
    active_contact(cell, x, 0);
    active_contact(cell, x, cell_height);
  }
}

void active_contact(Cell& cell, Coord x, Coord y) { centred(cell, layers::Cont, x, y, rules::Cnt_a, rules::Cnt_a); }

void poly_contact(Cell& cell, Coord x, Coord y) {
  centred(cell, layers::Cont, x, y, rules::Cnt_a, rules::Cnt_a);
  centred(cell, layers::GatPoly, x, y, poly_pad, poly_pad);
}

void via1(Cell& cell, Coord x, Coord y) { centred(cell, layers::Via1, x, y, rules::V1_a, rules::V1_a); }

void via2(Cell& cell, Coord x, Coord y) { centred(cell, layers::Via2, x, y, rules::Vn_a, rules::Vn_a); }

namespace {
void wire(Cell& cell, const geom::Layer& layer, Coord x0, Coord y0, Coord x1, Coord y1, Coord width) {
  Coord half = width / 2;
  if (x0 != x1 && y0 != y1) throw std::invalid_argument(cell.name() + ": a wire runs on one axis");
  box(cell, layer, std::min(x0, x1) - half, std::min(y0, y1) - half, std::max(x0, x1) + half, std::max(y0, y1) + half);
}
}  // namespace

void metal1(Cell& cell, Coord x0, Coord y0, Coord x1, Coord y1, Coord width) {
  wire(cell, layers::Metal1, x0, y0, x1, y1, width);
}

void metal2(Cell& cell, Coord x0, Coord y0, Coord x1, Coord y1, Coord width) {
  wire(cell, layers::Metal2, x0, y0, x1, y1, width);
}

// ROW TRACK CHECK
namespace {
geom::Rect bounds(const geom::Polygon& polygon) {
  geom::Rect box{polygon.front().x, polygon.front().y, polygon.front().x, polygon.front().y};
  for (const geom::Point& point : polygon) {
    box.x0 = std::min(box.x0, point.x), box.y0 = std::min(box.y0, point.y);
    box.x1 = std::max(box.x1, point.x), box.y1 = std::max(box.y1, point.y);
  }
  return box;
}

std::string text(const geom::Rect& box) {
  return "x " + std::to_string(box.x0) + " to " + std::to_string(box.x1) + ", y " + std::to_string(box.y0) + " to " +
         std::to_string(box.y1) + " nm";
}
}  // namespace

void check_row_tracks(const Cell& cell) {
  auto fail = [&](const std::string& what) { throw std::runtime_error(cell.name() + ": " + what); };
  auto outline = cell.shapes().find(layers::prBoundary);
  if (outline == cell.shapes().end() || outline->second.empty()) fail("no outline on prBoundary");
  geom::Rect frame = cell.outline();

  // row tracks and the carry pieces that may touch a side
  struct Track {
    const char* net;
    Coord y;
  };
  constexpr Track tracks[] = {{"M", track_m}, {"MB", track_mb}, {"CE", track_ce}, {"SE", track_se}};
  constexpr Coord half = rules::Mn_a / 2;
  std::vector<geom::Rect> allowed;
  for (const Track& track : tracks) {
    geom::Rect want{frame.x0, track.y - half, frame.x1, track.y + half};
    auto found = std::find_if(cell.pins().begin(), cell.pins().end(), [&](const geom::Pin& pin) {
      return pin.net == track.net && pin.layer == layers::Metal2;
    });
    if (found == cell.pins().end()) fail(std::string("no Metal2 pin ") + track.net);
    const geom::Rect& box = found->box;
    if (box.x0 != want.x0 || box.x1 != want.x1 || box.y0 != want.y0 || box.y1 != want.y1)
      fail(std::string("Metal2 pin ") + track.net + " spans " + text(box) + ", its track " + text(want));
    allowed.push_back(box);
  }
  for (const geom::Pin& pin : cell.pins()) {
    bool carry = pin.layer == layers::Metal2 && pin.box.y0 == track_carry - half && pin.box.y1 == track_carry + half;
    if (carry && ((pin.net == "KO" && pin.box.x0 == frame.x0) || (pin.net == "KI" && pin.box.x1 == frame.x1)))
      allowed.push_back(pin.box);
  }

  // every other piece of Metal2 keeps Mn.b/2 from the edges, so abutting and mirrored copies keep Mn.b
  auto metal2 = cell.shapes().find(layers::Metal2);
  if (metal2 == cell.shapes().end()) return;
  constexpr Coord clearance = rules::Mn_b / 2;
  for (const geom::Polygon& polygon : metal2->second) {
    geom::Rect box = bounds(polygon);
    bool listed = std::any_of(allowed.begin(), allowed.end(), [&](const geom::Rect& pin) {
      return box.x0 >= pin.x0 && box.x1 <= pin.x1 && box.y0 >= pin.y0 && box.y1 <= pin.y1;
    });
    if (listed) continue;
    if (box.x0 < frame.x0 + clearance || box.x1 > frame.x1 - clearance || box.y0 < frame.y0 + clearance ||
        box.y1 > frame.y1 - clearance)
      fail("Metal2 at " + text(box) + " is within " + std::to_string(clearance) + " nm of an edge");
  }
}

// ROW CELL CHECK
void check_row_cell(const Cell& cell) {
  auto fail = [&](const std::string& what) { throw std::runtime_error(cell.name() + ": " + what); };
  auto outline = cell.shapes().find(layers::prBoundary);
  if (outline == cell.shapes().end() || outline->second.empty()) fail("no outline on prBoundary");
  geom::Rect frame = cell.outline();
  if (frame.x0 != 0 || frame.y0 != 0 || frame.height() != cell_height || frame.width() % site_width != 0)
    fail("outline " + text(frame) + " is not whole sites by the row height");

  for (const geom::Pin& pin : cell.pins())
    if (!(pin.layer == layers::Metal1)) fail("pin " + pin.net + " is not on Metal1");

  auto metal2 = cell.shapes().find(layers::Metal2);
  if (metal2 == cell.shapes().end()) return;
  constexpr Coord clearance = rules::Mn_b / 2;
  for (const geom::Polygon& polygon : metal2->second) {
    geom::Rect box = bounds(polygon);
    if (box.x0 < frame.x0 + clearance || box.x1 > frame.x1 - clearance || box.y0 < frame.y0 + clearance ||
        box.y1 > frame.y1 - clearance)
      fail("Metal2 at " + text(box) + " is within " + std::to_string(clearance) + " nm of an edge");
  }
}

// BIT SLICE CHECK
void check_bit_slice(const Cell& cell) {
  auto fail = [&](const std::string& what) { throw std::runtime_error(cell.name() + ": " + what); };
  check_row_tracks(cell);

  geom::Rect frame = cell.outline();
  if (frame.x0 != 0 || frame.width() != bit_pitch)
    fail("outline spans x " + std::to_string(frame.x0) + " to " + std::to_string(frame.x1) +
         " nm, the bit pitch is 0 to " + std::to_string(bit_pitch) + " nm");

  for (const geom::Pin& pin : cell.pins()) {
    if (!(pin.layer == layers::Metal3)) continue;
    auto track = std::find_if(std::begin(vector_tracks), std::end(vector_tracks),
                              [&](const VectorTrack& candidate) { return candidate.net == pin.net; });
    if (track == std::end(vector_tracks)) fail("Metal3 pin " + pin.net + " is not a vector of the template");
    Coord left = track->x - metal3_pin_width / 2, right = track->x + metal3_pin_width / 2;
    if (pin.box.x0 != left || pin.box.x1 != right)
      fail("Metal3 pin " + pin.net + " spans x " + std::to_string(pin.box.x0) + " to " + std::to_string(pin.box.x1) +
           " nm, its track " + std::to_string(left) + " to " + std::to_string(right) + " nm");
  }
}

// PLACED ELEMENTS
void Positions::add(const std::string& name, const Span& span) {
  if (!spans_.emplace(name, span).second) throw std::invalid_argument("element " + name + " is placed twice");
}

void Positions::add(const Positions& other) {
  for (const auto& [name, span] : other.spans_) add(name, span);
}

const Span& Positions::span(const std::string& name) const {
  auto found = spans_.find(name);
  if (found == spans_.end()) throw std::out_of_range("no chain places an element named " + name);
  return found->second;
}

// TRANSISTOR CHAINS
Element contact(const std::string& node, Coord space) { return {Element::contact, node, 0, space}; }

Element gate(const std::string& device, Coord width, Coord space, Coord length) {
  return {Element::gate, device, width, space, length};
}

Placed draw_chain(Cell& cell, const Chain& chain) {
  const auto& items = chain.elements;
  if (items.size() < 3 || items.front().kind != Element::contact || items.back().kind != Element::contact)
    throw std::invalid_argument(cell.name() + ": a chain starts and ends on a contact");
  for (const Element& item : items)
    if (item.kind == Element::gate && (item.length < rules::Gat_a || item.length % (2 * rules::grid) != 0))
      throw std::invalid_argument(cell.name() + ": gate " + item.name + " has length " + std::to_string(item.length) +
                                  " nm, which is not a multiple of " + std::to_string(2 * rules::grid) +
                                  " nm from Gat.a up");

  constexpr Coord contact_row = 2 * contact_activ_half;
  auto half = [](const Element& item) { return item.kind == Element::contact ? rules::Cnt_a / 2 : item.length / 2; };

  // CENTRES
  std::vector<Coord> centre(items.size());
  Placed placed;
  Coord edge = chain.left + rules::Cnt_c;  // right edge of the previous element
  for (size_t i = 0; i < items.size(); ++i) {
    const Element& item = items[i];
    Coord space = item.space;
    if (i == 0) {
      space = 0;
    } else if (space == 0) {
      bool both_gates = item.kind == Element::gate && items[i - 1].kind == Element::gate;
      const Element& device = item.kind == Element::gate ? item : items[i - 1];
      bool narrow = device.kind == Element::gate && device.width < contact_row && !both_gates;
      space = both_gates ? rules::Gat_b : narrow ? keeper_step_space : rules::Cnt_f;
    }
    centre[i] = edge + space + half(item);
    edge = centre[i] + half(item);
    placed.x.add(item.name, {centre[i] - half(item), centre[i], edge});
  }
  placed.right = centre.back() + contact_activ_half;

  bool nmos = chain.row == Row::nmos;
  auto band = [&](Coord height, Coord& y0, Coord& y1) {
    y0 = nmos ? nmos_activ_bottom : pmos_activ_top - height;
    y1 = nmos ? nmos_activ_bottom + height : pmos_activ_top;
  };

  for (size_t i = 0; i < items.size(); ++i) {
    const Element& item = items[i];
    Coord y0, y1;
    if (item.kind == Element::contact) {
      band(contact_row, y0, y1);
      box(cell, layers::Activ, centre[i] - contact_activ_half, y0, centre[i] + contact_activ_half, y1);
      active_contact(cell, centre[i], nmos ? nmos_contact_y : pmos_contact_y);
      continue;
    }

    // a gate of contact width reaches the contact centre, a wider one Act.c past its edge, a narrow one only the contact square
    Coord gate_half = half(item);
    auto reach = [&](size_t j, int side) {
      if (items[j].kind == Element::gate) return (centre[i] + centre[j]) / 2 / rules::grid * rules::grid;
      if (item.width > contact_row) return centre[i] + side * (gate_half + rules::Act_c);
      return item.width == contact_row ? centre[j] : centre[j] - side * contact_activ_half;
    };
    Coord x0 = reach(i - 1, -1), x1 = reach(i + 1, 1);
    band(item.width, y0, y1);
    box(cell, layers::Activ, x0, y0, x1, y1);
    box(cell, layers::GatPoly, centre[i] - gate_half, y0 - rules::Gat_c, centre[i] + gate_half, y1 + rules::Gat_c);
  }
  return placed;
}

Placed place_chain(const Chain& chain) {
  Cell scratch("scratch");
  return draw_chain(scratch, chain);
}

}  // namespace cells
