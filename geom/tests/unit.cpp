#include <algorithm>
#include <functional>
#include <iostream>
#include <set>
#include <stdexcept>
#include <string>

#include "geom/cell.hpp"

using namespace geom;

namespace {

int failures = 0;

void check(bool condition, const std::string& what) {
  if (!condition) {
    std::cerr << "FAIL " << what << "\n";
    ++failures;
  }
}

bool same(Point a, Point b) { return a.x == b.x && a.y == b.y; }
bool same(const Rect& a, const Rect& b) { return a.x0 == b.x0 && a.y0 == b.y0 && a.x1 == b.x1 && a.y1 == b.y1; }

template <typename Exception>
void refused(const std::function<void()>& action, const std::string& words, const std::string& what) {
  try {
    action();
  } catch (const Exception& error) {
    check(std::string(error.what()).find(words) != std::string::npos,
          what + ": message '" + error.what() + "' lacks '" + words + "'");
    return;
  }
  check(false, what + ": accepted");
}

std::set<std::pair<Coord, Coord>> corners(const Polygon& polygon) {
  std::set<std::pair<Coord, Coord>> result;
  for (Point p : polygon) result.insert({p.x, p.y});
  return result;
}

// TRANSFORM
void transforms() {
  Point p{100, 250}, at{1000, 2000};
  check(same(transform(p, at, Orient::R0), {1100, 2250}), "R0");
  check(same(transform(p, at, Orient::MX), {1100, 1750}), "MX");
  check(same(transform(p, at, Orient::MY), {900, 2250}), "MY");
  check(same(transform(p, at, Orient::R180), {900, 1750}), "R180");
  check(same(transform({-30, -40}, {0, 0}, Orient::R180), {30, 40}), "R180 of a negative point");
}

// MERGE
void merging() {
  Cell cell("merge");
  cell.add(layers::Metal1, Rect{0, 0, 100, 50});
  cell.add(layers::Metal1, Rect{50, 0, 150, 100});
  cell.add(layers::Metal2, Rect{0, 0, 100, 100});
  cell.add(layers::Metal2, Rect{200, 0, 300, 100});
  auto merged = cell.merged();
  check(merged[layers::Metal1].size() == 1, "overlapping rectangles give one polygon");
  if (merged[layers::Metal1].size() == 1) {
    std::set<std::pair<Coord, Coord>> want{{0, 0}, {150, 0}, {150, 100}, {50, 100}, {50, 50}, {0, 50}};
    check(corners(merged[layers::Metal1][0]) == want, "merged outline");
  }
  check(merged[layers::Metal2].size() == 2, "separate rectangles stay apart");

  // touching child shapes merge across the hierarchy only when flattened
  Cell top("merge_top");
  top.add(layers::Metal1, Rect{150, 0, 250, 100});
  top.place(cell, {0, 0});
  check(top.merged(false)[layers::Metal1].size() == 1, "own shapes only");
  auto flat = top.merged(true)[layers::Metal1];
  check(flat.size() == 1 && corners(flat[0]).count({250, 100}) == 1, "flattened merge");
}

// CHECKS ON INPUT
void grid() {
  Cell cell("grid");
  cell.add(layers::Metal1, Rect{0, 0, 1000, 500});
  cell.add(layers::Metal1, Rect{-1005, -5, 0, 0});
  refused<std::invalid_argument>([&] { cell.add(layers::Metal1, Rect{0, 0, 1002, 500}); }, "1002", "off-grid x1");
  refused<std::invalid_argument>([&] { cell.add(layers::Metal1, Rect{0, -1, 1000, 500}); }, "grid", "off-grid y0");
  refused<std::invalid_argument>([&] { cell.add(layers::Metal1, Rect{0, 0, 0, 500}); }, "empty", "zero width");
  refused<std::invalid_argument>([&] { cell.add(layers::Metal1, Rect{100, 0, 0, 500}); }, "inverted", "inverted");
  refused<std::invalid_argument>([&] { cell.add(layers::Metal1, Polygon{{0, 0}, {100, 0}, {100, 102}, {0, 102}}); },
                                 "grid", "off-grid polygon");
  refused<std::invalid_argument>([&] { cell.add(layers::Metal1, Polygon{{0, 0}, {100, 0}, {100, 100}, {10, 105}}); },
                                 "diagonal", "diagonal edge");
  refused<std::invalid_argument>([&] { cell.add(layers::Metal1, Polygon{{0, 0}, {100, 0}, {100, 100}}); },
                                 "vertices", "triangle");
  refused<std::invalid_argument>([&] { cell.label(layers::Metal1_text, {3, 0}, "A"); }, "grid", "off-grid label");
  refused<std::invalid_argument>([&] { cell.label(layers::Metal1, {0, 0}, "A"); }, "text purpose", "label on drawing");
  refused<std::invalid_argument>([&] { cell.place(cell, {0, 0}); }, "itself", "self placement");
  refused<std::invalid_argument>([&] { cell.add(Layer{"Metal9", 67, 0}, Rect{0, 0, 5, 5}); }, "layer map",
                                 "layer outside the map");

  // closing vertex repeated is accepted
  cell.add(layers::Metal2, Polygon{{0, 0}, {100, 0}, {100, 100}, {0, 100}, {0, 0}});
  check(cell.shapes().at(layers::Metal2).front().size() == 4, "closing vertex dropped");

  Cell parent("grid_parent");
  parent.place(cell, {5, 10});
  refused<std::invalid_argument>([&] { cell.place(parent, {0, 0}); }, "itself", "cycle");
  refused<std::invalid_argument>([&] { parent.place(cell, {7, 0}); }, "grid", "off-grid placement");
}

// LAYERS
void layer_names() {
  check(layer_by_name("Metal3") == layers::Metal3, "Metal3 by name");
  check(layer_by_name("prBoundary").datatype == 4, "prBoundary by name");
  refused<std::invalid_argument>([] { layer_by_name("Metal9"); }, "Metal9", "unknown name");
  refused<std::invalid_argument>([] { layer_by_name("metal1"); }, "metal1", "wrong case");
  check(pin_of(layers::Metal2) == layers::Metal2_pin, "Metal2 pin");
  check(text_of(layers::Metal4) == layers::Metal4_text, "Metal4 text");
  refused<std::invalid_argument>([] { pin_of(layers::Activ); }, "Activ", "Activ has no pin");
  refused<std::invalid_argument>([] { text_of(layers::Metal1_pin); }, "Metal1.pin", "text of a pin purpose");
}

// BOXES AND PINS
void boxes() {
  Cell leaf("box_leaf");
  leaf.add(layers::Metal1, Rect{0, 0, 400, 200});
  Cell top("box_top");
  check(same(top.bbox(), {0, 0, 0, 0}), "empty box");
  top.place(leaf, {1000, 1000}, Orient::R180);
  check(same(top.bbox(), {600, 800, 1000, 1000}), "R180 child box");
  top.place(leaf, {0, 0}, Orient::MX);
  check(same(top.bbox(), {0, -200, 1000, 1000}), "two children");
  check(same(top.outline(), top.bbox()), "outline without prBoundary");
  top.add(layers::prBoundary, Rect{0, 0, 960, 3780});
  check(same(top.outline(), {0, 0, 960, 3780}), "outline from prBoundary");

  // nested mirrors compose: MY of MX is R180
  Cell outer("box_outer");
  outer.place(top, {0, 0}, Orient::MY);
  check(same(outer.bbox(), {-1000, -200, 0, 3780}), "nested box");

  Cell pinned("pinned");
  pinned.pin(layers::Metal2, {0, 0, 205, 105}, "B");
  check(pinned.pins().size() == 1 && pinned.pins()[0].net == "B", "pin recorded");
  check(pinned.shapes().count(layers::Metal2) && pinned.shapes().count(layers::Metal2_pin), "pin shapes");
  check(pinned.labels().size() == 1 && same(pinned.labels()[0].at, {100, 50}) &&
            pinned.labels()[0].layer == layers::Metal2_text,
        "pin label snapped down to the grid");
  refused<std::invalid_argument>([&] { pinned.pin(layers::GatPoly, {0, 0, 200, 200}, "G"); }, "GatPoly",
                                 "pin on poly");
}

}  // namespace

int main() {
  transforms();
  merging();
  grid();
  layer_names();
  boxes();
  if (failures) {
    std::cerr << failures << " failed\n";
    return 1;
  }
  std::cout << "geometry unit checks pass\n";
  return 0;
}
