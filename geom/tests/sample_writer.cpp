#include <cstring>
#include <fstream>
#include <iostream>
#include <set>
#include <stdexcept>
#include <string>

#include "geom/cell.hpp"

using namespace geom;

namespace {

const char* orient_name(Orient orient) {
  switch (orient) {
    case Orient::R0: return "R0";
    case Orient::MX: return "MX";
    case Orient::MY: return "MY";
    case Orient::R180: return "R180";
  }
  return "?";
}

// the cells as held in memory, for the reader script to compare with the GDS
void dump(const Cell& top, const std::string& path) {
  std::ofstream out(path);
  std::set<const Cell*> written;
  auto write_cell = [&](auto&& self, const Cell& cell) -> void {
    if (!written.insert(&cell).second) return;
    for (const Ref& ref : cell.refs()) self(self, *ref.cell);
    out << "cell " << cell.name() << "\n";
    for (const auto& [layer, polygons] : cell.shapes())
      for (const Polygon& polygon : polygons) {
        out << "shape " << layer.layer << " " << layer.datatype;
        for (Point p : polygon) out << " " << p.x << " " << p.y;
        out << "\n";
      }
    for (const Label& label : cell.labels())
      out << "label " << label.layer.layer << " " << label.layer.datatype << " " << label.at.x << " " << label.at.y
          << " " << label.text << "\n";
    for (const Ref& ref : cell.refs())
      out << "ref " << ref.cell->name() << " " << ref.at.x << " " << ref.at.y << " " << orient_name(ref.orient) << "\n";
  };
  write_cell(write_cell, top);
  Rect box = top.bbox();
  out << "bbox " << box.x0 << " " << box.y0 << " " << box.x1 << " " << box.y1 << "\n";
  if (!out) throw std::runtime_error("cannot write " + path);
}

int sample(const std::string& gds, const std::string& lef, const std::string& listing) {
  // LEAF
  Cell leaf("geom_leaf");
  leaf.add(layers::Metal1, Rect{0, 0, 400, 200});
  leaf.add(layers::Metal2, Polygon{{0, 0}, {600, 0}, {600, 200}, {200, 200}, {200, 500}, {0, 500}});
  leaf.add(layers::GatPoly, Rect{100, 300, 250, 700});
  leaf.label(layers::Metal1_text, {100, 100}, "leaf");

  // PAIR
  Cell pair("geom_pair");
  pair.place(leaf, {0, 700}, Orient::MX);
  pair.place(leaf, {1000, 0});

  // TOP
  Cell top("geom_sample");
  top.add(layers::prBoundary, Rect{0, 0, 6000, 4000});
  top.add(layers::NWell, Rect{-240, 1750, 6240, 4170});
  top.pin(layers::Metal1, {0, -220, 6000, 220}, "VSS");
  top.pin(layers::Metal1, {0, 3560, 6000, 4000}, "VDD");
  top.pin(layers::Metal1, {500, 1000, 700, 1500}, "A");
  top.add(layers::Metal1, Rect{500, 1500, 700, 2000});
  top.pin(layers::Metal2, {1000, 1000, 1400, 1200}, "B");
  top.pin(layers::Metal2, {1300, 1100, 1500, 1600}, "B");
  top.pin(layers::Metal3, {2000, 500, 2200, 3000}, "C");
  top.pin(layers::Metal4, {3000, 505, 3205, 3000}, "D");
  top.add(layers::Metal1, Polygon{{2500, 1000}, {2900, 1000}, {2900, 1400}, {2700, 1400}, {2700, 2000}, {2500, 2000}});
  top.add(layers::Via1, Rect{2000, 2000, 2190, 2190});
  top.label(layers::Metal2_text, {1100, 1100}, "B_probe");
  top.place(leaf, {4000, 500}, Orient::R0);
  top.place(leaf, {4000, 3500}, Orient::MX);
  top.place(leaf, {5800, 500}, Orient::MY);
  top.place(leaf, {5800, 3500}, Orient::R180);
  top.place(pair, {3900, 1300}, Orient::MY);

  LefOptions options;
  options.pins["A"] = {};
  options.pins["B"] = {"OUTPUT", "SIGNAL"};
  options.pins["C"] = {};
  options.pins["D"] = {"INOUT", "SIGNAL"};
  options.pins["VDD"] = {"INOUT", "POWER"};
  options.pins["VSS"] = {"INOUT", "GROUND"};

  write_gds(top, gds);
  write_lef(top, lef, options);
  dump(top, listing);
  return 0;
}

int offgrid(const std::string& gds) {
  Cell top("geom_offgrid");
  top.add(layers::Metal1, Rect{0, 0, 1002, 500});
  write_gds(top, gds);
  return 0;
}

int unknown_layer(const std::string& gds) {
  Cell top("geom_badlayer");
  top.add(layer_by_name("Metal9"), Rect{0, 0, 1000, 500});
  write_gds(top, gds);
  return 0;
}

int missing_pin(const std::string& lef) {
  Cell top("geom_nopin");
  top.add(layers::prBoundary, Rect{0, 0, 1000, 1000});
  top.pin(layers::Metal1, {0, 0, 200, 200}, "A");
  top.pin(layers::Metal1, {400, 0, 600, 200}, "Y");
  LefOptions options;
  options.pins["A"] = {};
  write_lef(top, lef, options);
  return 0;
}

int same_names(const std::string& gds) {
  Cell first("geom_twin"), second("geom_twin"), top("geom_twins");
  first.add(layers::Metal1, Rect{0, 0, 200, 200});
  second.add(layers::Metal2, Rect{0, 0, 200, 200});
  top.place(first, {0, 0});
  top.place(second, {1000, 0});
  write_gds(top, gds);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  std::string mode = argc > 1 ? argv[1] : "";
  try {
    if (mode == "sample" && argc == 5) return sample(argv[2], argv[3], argv[4]);
    if (mode == "offgrid" && argc == 3) return offgrid(argv[2]);
    if (mode == "unknown-layer" && argc == 3) return unknown_layer(argv[2]);
    if (mode == "missing-pin" && argc == 3) return missing_pin(argv[2]);
    if (mode == "same-names" && argc == 3) return same_names(argv[2]);
    std::cerr << "usage: sample_writer sample GDS LEF LISTING | offgrid GDS | unknown-layer GDS | missing-pin LEF | "
                 "same-names GDS\n";
    return 2;
  } catch (const std::exception& error) {
    std::cerr << "error: " << error.what() << "\n";
    return 1;
  }
}
