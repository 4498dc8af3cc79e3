#include "elv_bkfa.hpp"

#include <algorithm>
#include <iostream>

#include "draw.hpp"
#include "geom/layers.hpp"

namespace cells {

namespace layers = geom::layers;

namespace {

// DEVICE WIDTHS
constexpr Coord nmos_width = 300;      // every nMOS
constexpr Coord pmos_width = 300;      // precharge, foot and mux pMOS
constexpr Coord keeper_width = 150;    // keepers of the carry and sum nodes
constexpr Coord keeper_length = 450;   // inner keeper pMOS, so the stacks win twice over at sf_cold
constexpr Coord inverter_width = 450;  // pMOS of the KO and sum inverters

// PAD SIZES
constexpr Coord square_pad = 300;                                 // M1.d
constexpr Coord narrow_pad_length = 430;                          // M1.d at 2 * via_side wide
constexpr Coord stack_half_width = 150;                           // Mn.c1 and Vn.c1 past the Via1 and Via2
constexpr Coord stack_height = rules::Mn_d / (2 * stack_half_width);  // Mn.d
constexpr Coord ki_piece_length = 750;                            // Mn.d on its own
constexpr Coord top_pad_length = rules::Mn_d / rules::Mn_a;        // Mn.d at Mn.a wide
constexpr Coord cap_overlap = 10;                                 // band poly into the gate end caps
static_assert(square_pad * square_pad >= rules::M1_d);
static_assert(2 * via_side * narrow_pad_length >= rules::M1_d);
static_assert(stack_half_width >= via_metal2_end && stack_half_width >= rules::Vn_a / 2 + rules::Vn_c1);
static_assert(ki_piece_length * rules::Mn_a >= rules::Mn_d);
static_assert(top_pad_length * rules::Mn_a >= rules::Mn_d);

// PLACEMENT
// The M pad of a mux reaches down beside the Via1 pad of the pin stack next to it.
constexpr Coord stack_space = via_side + rules::M1_b + via_side - rules::Cnt_a / 2 - rules::Gat_a / 2;
constexpr Coord side_activ = 120;           // Act.b / 2 or more from the side
constexpr Coord fs_gap = 230;               // least gap between the fs strips, over Act.b
constexpr Coord keeper_contact_y = 2890;    // Cnt.e under the narrow keeper Activ, above the band
constexpr Coord jog_bottom = track_m + poly_pad / 2 + rules::Gat_b;  // over the M contacts
constexpr Coord jog_top = jog_bottom + rules::Gat_a;
constexpr Coord mux_m_contact = jog_top + rules::Gat_b + poly_pad / 2;  // pMOS gate M over the jog
static_assert(track_mb - poly_pad / 2 <= jog_bottom, "the MB contact reaches the jog");
constexpr Coord nmos_poly_top = nmos_activ_bottom + nmos_width + rules::Gat_c;
constexpr Coord pmos_poly_bottom = pmos_activ_top - pmos_width - rules::Gat_c;

// The slice's own helpers beside the shared ones.
struct SliceDraw : Draw {
  // poly through the band from the nMOS to the pMOS gate
  void poly_full(Coord x) const { poly(x, nmos_poly_top - cap_overlap, pmos_poly_bottom + cap_overlap); }

  // nMOS gate poly up to a contact at y, pMOS gate poly down to it
  void gate_up(Coord x, Coord y) const { poly(x, nmos_poly_top - cap_overlap, y); }
  void gate_down(Coord x, Coord y) const { poly(x, y, pmos_poly_bottom + cap_overlap); }

  // poly contact with a square of Metal1 and a Via1 to the track at y
  void tap(Coord x, Coord y) const {
    poly_contact(cell, x, y);
    centred(cell, layers::Metal1, x, y, square_pad, square_pad);
    via1(cell, x, y);
  }
  // poly contact with a narrow Via1 pad that reaches up (or down) for area
  void tap_narrow(Coord x, Coord y, bool up) const {
    constexpr Coord reach = narrow_pad_length - via_end;
    poly_contact(cell, x, y);
    box(cell, layers::Metal1, x - via_side, up ? y - via_end : y - reach, x + via_side, up ? y + reach : y + via_end);
    via1(cell, x, y);
  }
  // Via1 on a diffusion contact, to the Metal2 over the row
  void via_n(Coord x, bool on_strap = false) const {
    on_strap ? via_pad(x, track_n) : lone_pad(x, track_n);
    via1(cell, x, track_n);
  }
  void via_p(Coord x, bool on_strap = false) const {
    on_strap ? via_pad(x, track_p) : lone_pad(x, track_p);
    via1(cell, x, track_p);
  }

  // Metal2 between two Via1 on one track
  void run(Coord x0, Coord x1, Coord y) const {
    box(cell, layers::Metal2, x0 - via_metal2_end, y - track_half, x1 + via_metal2_end, y + track_half);
  }

  // Metal2 square of area for a Via1 and Via2 stack to a Metal3 pin
  void stack_n(Coord x) const {
    via2(cell, x, track_n);
    box(cell, layers::Metal2, x - stack_half_width, track_n + track_half - stack_height, x + stack_half_width,
        track_n + track_half);
  }

  void pin3(Coord x, const std::string& net) const {
    constexpr Coord half = metal3_pin_width / 2;
    cell.pin(layers::Metal3, {x - half, metal3_pin_inset, x + half, cell_height - metal3_pin_inset}, net);
  }

  // Bypass mux gates on two columns, each named by its nMOS gate. The nMOS of m_column and the pMOS of
  // mb_column take M, the latter through Metal1 down to the M track. MB crosses over in poly from the
  // pMOS of m_column to the nMOS of mb_column.
  void mux(Coord m_column, Coord mb_column) const {
    gate_up(m_column, track_m);
    tap_narrow(m_column, track_m, false);
    poly(m_column, jog_bottom, pmos_poly_bottom + cap_overlap);
    box(cell, layers::GatPoly, std::min(m_column, mb_column) - gate_half, jog_bottom,
        std::max(m_column, mb_column) + gate_half, jog_top);
    poly(mb_column, nmos_poly_top - cap_overlap, jog_top);
    tap_narrow(m_column, track_mb, true);

    gate_down(mb_column, mux_m_contact);
    poly_contact(cell, mb_column, mux_m_contact);
    box(cell, layers::Metal1, mb_column - via_side, track_m - via_end, mb_column + via_side, mux_m_contact + contact_end);
    via1(cell, mb_column, track_m);
  }
};

}  // namespace

std::unique_ptr<Cell> build_elv_bkfa(bool dump) {
  auto result = std::make_unique<Cell>("elv_bkfa");
  Cell& cell = *result;
  SliceDraw draw{{cell}};
  Positions x;
  auto keep = [&](const Placed& placed) {
    x.add(placed.x);
    return placed.right;
  };
  // A keeper pair's poly square runs from the outer edge of one gate to the outer edge of the other. Its
  // contact is centred on the gap between the gates, so the pad overlaps both gates however long they are.
  struct KeeperPair {
    Coord left, right, contact;
  };
  auto keeper_pair = [&](const std::string& left, const std::string& right) {
    const Span &first = x.span(left), &second = x.span(right);
    return KeeperPair{first.left, second.right, (first.right + second.left) / 2 / rules::grid * rules::grid};
  };

  // PMOS ROW, LEFT
  // The carry precharge, KO inverter and carry keepers share one strip. MPC1 and MPC2 are spaced as if a
  // contact lay between them, so they line up with the CE and SE feet across fc_a.
  keep(draw_chain(cell, {Row::pmos, side_activ,
                         {contact("KO_p"), gate("MPIC", inverter_width, strap_space), contact("VDD_a"),
                          gate("MPC1", pmos_width), gate("MPC2", pmos_width, 2 * rules::Cnt_f + rules::Cnt_a),
                          contact("xc_p", strap_space), gate("MPKC2", keeper_width, 0, keeper_length), gate("MPKC1", keeper_width),
                          contact("VDD_b")}}));
  KeeperPair carry_keepers = keeper_pair("MPKC2", "MPKC1");

  // NMOS ROW
  keep(draw_chain(cell, {Row::nmos, side_activ,
                         {contact("KO_n"), gate("MNIC", nmos_width, strap_space), contact("VSS_a"),
                          gate("MNFC1", nmos_width), contact("fc_a"), gate("MNFC2", nmos_width), contact("VSS_b")}}));

  // The SI gate taps below the carry keepers' poly square. The CI gate after it taps level 5, so it keeps
  // Gat.b from that square and M1.b from the keeper's Via1 pad.
  std::vector<Element> carry_strip = {
      contact("fc_b"), gate("MNC1", nmos_width), gate("MNC2", nmos_width, uncontacted_space),
      contact("xc_n", strap_space), gate("MNC3", nmos_width, strap_space), contact("nc2_a"), gate("MNC4", nmos_width),
      contact("fc_c"), gate("MNC5", nmos_width), contact("nc2_b")};
  const Placed carry_placed = place_chain({Row::nmos, 0, carry_strip});
  Coord carry_left = std::max(
      {carry_keepers.right + rules::Gat_b + poly_pad / 2 - carry_placed.x.at("MNC2"),
       carry_keepers.contact + via_side + rules::M1_b + wire_half - carry_placed.x.at("MNC2"),
       x.at("xc_p") + 2 * wire_half + rules::M1_b - carry_placed.x.at("MNC1"),
       x.at("VSS_b") + 2 * contact_activ_half + rules::Act_b - carry_placed.x.at("fc_b"),
       x.at("VSS_b") + contact_end + rules::M1_b + lone_pad_half_width - carry_placed.x.at("fc_b")});
  Coord right = keep(draw_chain(cell, {Row::nmos, carry_left, carry_strip}));

  // In the series stack CI comes first, so the CI lane ends before the SI riser at MNS1.
  right = keep(draw_chain(
      cell, {Row::nmos, right + rules::Act_b,
             {contact("fs_a"), gate("MNS7", nmos_width), contact("ns3_a"), gate("MNS6", nmos_width), contact("fs_b"),
              gate("MNS5", nmos_width), contact("ns3_b"), gate("MNS4", nmos_width), contact("xs_n"),
              gate("MNS2", nmos_width), gate("MNS1", nmos_width, uncontacted_space),
              gate("MNS3", nmos_width, uncontacted_space), contact("fs_c")}}));

  // The sum strip hangs from sum_n, so the foot and inverter chain moves right until the xs strap
  // keeps M1.b from the A lane contact on MNS3 below it.
  // The sum keepers sit between xs and the inverter so that sum reaches its strap without crossing xs.
  std::vector<Element> sum_strip = {
      contact("VDD_c"), gate("MPS1", pmos_width), contact("xs_p", strap_space),
      gate("MPKS2", keeper_width, 0, keeper_length), gate("MPKS1", keeper_width), contact("VDD_d"),
      gate("MPIS", inverter_width), contact("sum_p", strap_space), gate("MPMS1", pmos_width, strap_space),
      contact("SO_p", stack_space), gate("MPMS2", pmos_width, strap_space), contact("SI_p", strap_space)};
  std::vector<Element> foot_strip = {
      contact("fs_d"), gate("MNFS", nmos_width), contact("VSS_c"), gate("MNIS", nmos_width),
      contact("sum_n", strap_space), gate("MNMS1", nmos_width, strap_space), contact("SO_n", stack_space),
      gate("MNMS2", nmos_width, strap_space), contact("SI_n", strap_space)};
  const Placed sum_placed = place_chain({Row::pmos, 0, sum_strip});
  Coord sum_offset = sum_placed.x.at("sum_p");
  Coord strap_to_sum = sum_offset - sum_placed.x.at("xs_p");
  Coord sum_in_foot = place_chain({Row::nmos, 0, foot_strip}).x.at("sum_n");
  Coord first_strap = x.at("MNS3") + wire_half + rules::M1_b + wire_half;
  // VDD_c keeps M1.b from the SI riser's Via1 pad at MNS1.
  Coord first_vdd = x.at("MNS1") + via_side + rules::M1_b + contact_end;
  Coord vdd_to_sum = sum_offset - sum_placed.x.at("VDD_c");
  Coord foot_left = std::max(
      {right + fs_gap, first_strap + strap_to_sum - sum_in_foot, first_vdd + vdd_to_sum - sum_in_foot});
  right = keep(draw_chain(cell, {Row::nmos, foot_left, foot_strip}));
  Coord mux_left = right + rules::Act_b;
  right = keep(draw_chain(cell, {Row::nmos, mux_left,
                                 {contact("CI_n"), gate("MNMC2", nmos_width, strap_space), contact("CO_n", strap_space),
                                  gate("MNMC1", nmos_width, stack_space), contact("KI_n", strap_space)}}));
  Coord width = round_up(right + rules::Act_b / 2, site_width);

  // PMOS ROW, RIGHT
  keep(draw_chain(cell, {Row::pmos, x.at("sum_n") - sum_offset, sum_strip}));
  keep(draw_chain(cell, {Row::pmos, mux_left,
                         {contact("CI_p"), gate("MPMC2", pmos_width, strap_space), contact("CO_p", strap_space),
                          gate("MPMC1", pmos_width, stack_space), contact("KI_p", strap_space)}}));
  // The sum keepers' contact sits over MPKS2, so its riser keeps M1.b from the SE tap on MNFS.
  KeeperPair sum_keepers = keeper_pair("MPKS2", "MPKS1");
  sum_keepers.contact = x.at("MPKS2");
  Coord keeper_ko = carry_keepers.contact, keeper_sum = sum_keepers.contact;

  if (dump)
    for (const auto& [name, span] : x.all()) std::cerr << name << " " << span.centre << "\n";

  draw_frame(cell, width);

  // SUPPLY STRAPS
  for (const char* node : {"VSS_a", "VSS_b", "VSS_c"}) draw.to_vss(x.at(node));
  for (const char* node : {"VDD_a", "VDD_b", "VDD_c", "VDD_d"}) draw.to_vdd(x.at(node));

  // KEEPER GATES
  for (const KeeperPair& keepers : {carry_keepers, sum_keepers}) {
    poly_contact(cell, keepers.contact, keeper_contact_y);
    box(cell, layers::GatPoly, keepers.left, keeper_contact_y - poly_pad / 2, keepers.right,
        pmos_activ_top - keeper_width - rules::Gat_c + cap_overlap);
    draw.via_pad(keepers.contact, keeper_contact_y);
  }

  // KO: inverter output, carry keepers and the left carry piece
  draw.strap_full(x.at("KO_n"));
  draw.via_p(x.at("KO_p"), true);
  box(cell, layers::Metal1, keeper_ko - via_side, keeper_contact_y, keeper_ko + via_side, track_p + via_end);
  via1(cell, keeper_ko, track_p);
  cell.pin(layers::Metal2, {0, track_p - track_half, keeper_ko + via_metal2_end, track_p + track_half}, "KO");

  // xc: inverter input, precharge node, carry pull-down and the sum block's xc gate
  draw.poly_full(x.at("MNIC"));
  draw.lane_contact(x.at("MNIC"), level(1));
  draw.strap_down(x.at("xc_p"), level(1));
  draw.strap_up(x.at("xc_n"), level(3));
  draw.lane(x.at("MNIC"), x.at("xc_n"), level(1));
  draw.gate_up(x.at("MNS4"), level(3));
  draw.lane_contact(x.at("MNS4"), level(3));
  draw.lane(x.at("xc_n"), x.at("MNS4"), level(3));

  // CE and SE at the left end
  draw.poly_full(x.at("MNFC1"));
  draw.tap(x.at("MNFC1"), track_ce);
  draw.poly_full(x.at("MNFC2"));
  draw.tap_narrow(x.at("MNFC2"), track_se, true);

  // fc and fs on the Metal2 over the nMOS row
  for (const char* node : {"fc_a", "fc_b", "fc_c", "fs_a", "fs_b", "fs_c", "fs_d"}) draw.via_n(x.at(node));
  draw.run(x.at("fc_a"), x.at("fc_c"), track_n);
  draw.run(x.at("fs_a"), x.at("fs_d"), track_n);
  box(cell, layers::Metal1, x.at("fs_c"), track_n - lone_pad_half_height, x.at("fs_d"), track_n + lone_pad_half_height);

  // nc2 and ns3 on short lanes
  for (const char* node : {"nc2_a", "nc2_b", "ns3_a", "ns3_b", "xs_n"}) draw.strap_up(x.at(node), level(1));
  draw.lane(x.at("nc2_a"), x.at("nc2_b"), level(1));
  draw.lane(x.at("ns3_a"), x.at("ns3_b"), level(1));

  // SI: lane at level 4, fed from the Metal2 over the pMOS row
  for (const char* device : {"MNC1", "MNC4", "MNS5", "MNS1"}) {
    draw.gate_up(x.at(device), level(4));
    draw.lane_contact(x.at(device), level(4));
  }
  Coord si_drop = x.at("MNS1");
  draw.lane(x.at("MNC1"), si_drop, level(4));
  box(cell, layers::Metal1, si_drop - wire_half, level(4), si_drop + wire_half, track_p);
  draw.via_pad(si_drop, track_p);
  via1(cell, si_drop, track_p);
  draw.run(si_drop, x.at("SI_p"), track_p);
  draw.strap_full(x.at("SI_n"));
  draw.via_p(x.at("SI_p"), true);
  draw.via_n(x.at("SI_n"), true);
  draw.stack_n(x.at("SI_n"));
  draw.pin3(x.at("SI_n"), "SI");

  // A: lane at level 2, and the pin over MNC3, whose poly runs on up to the carry track where no pMOS is
  for (const char* device : {"MNC3", "MNS7", "MNS3"}) {
    draw.gate_up(x.at(device), level(2));
    draw.lane_contact(x.at(device), level(2));
  }
  draw.lane(x.at("MNC3"), x.at("MNS3"), level(2));
  Coord a_pin = x.at("MNC3");
  draw.gate_up(a_pin, track_p);
  draw.tap(a_pin, track_p);
  box(cell, layers::Metal2, a_pin - top_pad_length / 2, track_p - track_half, a_pin + top_pad_length / 2,
      track_p + track_half);
  via2(cell, a_pin, track_p);
  draw.pin3(a_pin, "A");

  // CI: lane at level 5, then over the VDD rail on Metal2 from the riser at MNS2 down to CI_p, so no
  // Metal2 but the four row tracks lies between CE and SE and their neighbours
  for (const char* device : {"MNC2", "MNC5", "MNS6", "MNS2"}) {
    draw.gate_up(x.at(device), level(5));
    draw.lane_contact(x.at(device), level(5));
  }
  Coord ci_rise = x.at("MNS2"), ci_drop = x.at("CI_p");
  draw.lane(x.at("MNC2"), ci_rise, level(5));
  box(cell, layers::Metal1, ci_rise - wire_half, level(5), ci_rise + wire_half, track_p);
  draw.via_pad(ci_rise, track_p);
  via1(cell, ci_rise, track_p);
  for (Coord column : {ci_rise, ci_drop})
    box(cell, layers::Metal2, column - track_half, track_p - via_metal2_end, column + track_half, track_top + track_half);
  metal2(cell, ci_rise, track_top, ci_drop, track_top);
  draw.via_p(ci_drop, true);
  draw.strap_full(x.at("CI_n"));
  draw.via_n(x.at("CI_n"), true);
  draw.stack_n(x.at("CI_n"));
  draw.pin3(x.at("CI_n"), "CI");

  // xs: sum inverter gate on the level 1 lane, pMOS node strapped down to it
  draw.poly_full(x.at("MNIS"));
  draw.lane_contact(x.at("MNIS"), level(1));
  draw.lane(x.at("xs_n"), x.at("MNIS"), level(1));
  draw.strap_down(x.at("xs_p"), level(1));

  // SE in the sum block, one tap for each row
  // MNFS contacts its poly at level 4, below the sum keepers' poly, and reaches SE in Metal1.
  draw.gate_up(x.at("MNFS"), level(4));
  draw.lane_contact(x.at("MNFS"), level(4));
  box(cell, layers::Metal1, x.at("MNFS") - via_side, level(4) - contact_end, x.at("MNFS") + via_side, track_se + via_end);
  via1(cell, x.at("MNFS"), track_se);
  draw.gate_down(x.at("MPS1"), track_se);
  draw.tap_narrow(x.at("MPS1"), track_se, false);

  // sum: strap, keepers and the mux input
  draw.strap_full(x.at("sum_n"));
  box(cell, layers::Metal1, keeper_sum - wire_half, level(3), keeper_sum + wire_half, keeper_contact_y);
  draw.lane(keeper_sum, x.at("sum_n"), level(3));

  // SO MUX, SO = M ? sum : SI
  draw.mux(x.at("MNMS1"), x.at("MNMS2"));
  draw.strap_full(x.at("SO_n"));
  draw.via_n(x.at("SO_n"), true);
  draw.stack_n(x.at("SO_n"));
  draw.pin3(x.at("SO_n"), "SO");

  // CO MUX, CO = M ? KI : CI
  draw.mux(x.at("MNMC1"), x.at("MNMC2"));
  draw.strap_full(x.at("CO_n"));
  draw.via_n(x.at("CO_n"), true);
  draw.stack_n(x.at("CO_n"));
  draw.pin3(x.at("CO_n"), "CO");

  // KI: strap and the right carry piece
  draw.strap_full(x.at("KI_n"));
  draw.via_p(x.at("KI_p"), true);
  cell.pin(layers::Metal2,
           {std::min(x.at("KI_p") - via_metal2_end, width - ki_piece_length), track_p - track_half, width,
            track_p + track_half},
           "KI");

  // FIXED TRACKS
  cell.pin(layers::Metal2, {0, track_m - track_half, width, track_m + track_half}, "M");
  cell.pin(layers::Metal2, {0, track_ce - track_half, width, track_ce + track_half}, "CE");
  cell.pin(layers::Metal2, {0, track_mb - track_half, width, track_mb + track_half}, "MB");
  cell.pin(layers::Metal2, {0, track_se - track_half, width, track_se + track_half}, "SE");

  if (dump) std::cerr << "width " << width << "\n";
  check_bit_slice(cell);
  return result;
}

}  // namespace cells
