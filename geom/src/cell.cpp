#include <algorithm>
#include <set>
#include <stdexcept>
#include <string>

#include "detail.hpp"
#include "geom/rules.hpp"

namespace geom {

namespace bp = boost::polygon;

namespace {

// GDSII XY is 32 bit and Boost.Polygon runs on int here
constexpr Coord coord_limit = 1000000000;

std::string text(Point p) { return "(" + std::to_string(p.x) + ", " + std::to_string(p.y) + ")"; }

std::string text(const Rect& box) {
  return "(" + std::to_string(box.x0) + ", " + std::to_string(box.y0) + ", " + std::to_string(box.x1) + ", " +
         std::to_string(box.y1) + ")";
}

void check_coord(const Cell& cell, Coord value, const std::string& where) {
  if (value % rules::grid != 0)
    throw std::invalid_argument("cell " + cell.name() + ": coordinate " + std::to_string(value) + " nm of " + where +
                                " is off the " + std::to_string(rules::grid) + " nm grid");
  if (value > coord_limit || value < -coord_limit)
    throw std::invalid_argument("cell " + cell.name() + ": coordinate " + std::to_string(value) + " nm of " + where +
                                " is out of range");
}

void check_point(const Cell& cell, Point p, const std::string& where) {
  check_coord(cell, p.x, where);
  check_coord(cell, p.y, where);
}

void check_layer(const Cell& cell, const Layer& layer) {
  if (!detail::known(layer))
    throw std::invalid_argument("cell " + cell.name() + ": layer " + detail::describe(layer) +
                                " is not in the kit's layer map");
}

Coord floor_to_grid(Coord value) {
  Coord remainder = value % rules::grid;
  if (remainder < 0) remainder += rules::grid;
  return value - remainder;
}

bool contains(const Cell& root, const Cell* wanted) {
  if (&root == wanted) return true;
  for (const Ref& ref : root.refs())
    if (contains(*ref.cell, wanted)) return true;
  return false;
}

void collect(const Cell& cell, const detail::Frame& frame, bool flatten, std::map<Layer, detail::Set>& sets) {
  for (const auto& [layer, polygons] : cell.shapes()) {
    detail::Set& set = sets[layer];
    for (const Polygon& polygon : polygons) {
      std::vector<bp::point_data<int>> points;
      points.reserve(polygon.size());
      for (Point p : polygon) {
        Point q = detail::apply(frame, p);
        points.emplace_back(static_cast<int>(q.x), static_cast<int>(q.y));
      }
      bp::polygon_90_data<int> shape;
      shape.set(points.begin(), points.end());
      set.insert(shape);
    }
  }
  if (!flatten) return;
  for (const Ref& ref : cell.refs()) collect(*ref.cell, detail::compose(frame, detail::frame_of(ref)), true, sets);
}

void grow(Rect& box, bool& empty, Point p) {
  if (empty) {
    box = {p.x, p.y, p.x, p.y};
    empty = false;
    return;
  }
  box.x0 = std::min(box.x0, p.x);
  box.y0 = std::min(box.y0, p.y);
  box.x1 = std::max(box.x1, p.x);
  box.y1 = std::max(box.y1, p.y);
}

void extent(const Cell& cell, const detail::Frame& frame, Rect& box, bool& empty) {
  for (const auto& entry : cell.shapes())
    for (const Polygon& polygon : entry.second)
      for (Point p : polygon) grow(box, empty, detail::apply(frame, p));
  for (const Ref& ref : cell.refs()) extent(*ref.cell, detail::compose(frame, detail::frame_of(ref)), box, empty);
}

}  // namespace

// FRAMES

namespace detail {

Frame frame_of(const Ref& ref) {
  Frame frame;
  frame.flip_x = ref.orient == Orient::MY || ref.orient == Orient::R180;
  frame.flip_y = ref.orient == Orient::MX || ref.orient == Orient::R180;
  frame.at = ref.at;
  return frame;
}

Frame compose(const Frame& outer, const Frame& inner) {
  Frame frame;
  frame.flip_x = outer.flip_x != inner.flip_x;
  frame.flip_y = outer.flip_y != inner.flip_y;
  frame.at = apply(outer, inner.at);
  return frame;
}

Point apply(const Frame& frame, Point p) {
  return {(frame.flip_x ? -p.x : p.x) + frame.at.x, (frame.flip_y ? -p.y : p.y) + frame.at.y};
}

std::string describe(const Layer& layer) {
  return std::string(layer.name) + " (" + std::to_string(layer.layer) + "/" + std::to_string(layer.datatype) + ")";
}

bool known(const Layer& layer) {
  for (const Layer& candidate : layers::all)
    if (candidate == layer) return true;
  return false;
}

std::map<Layer, Set> layer_sets(const Cell& cell, bool flatten) {
  std::map<Layer, Set> sets;
  collect(cell, Frame{}, flatten, sets);
  return sets;
}

std::vector<Rect> rectangles(const Set& set) {
  std::vector<bp::rectangle_data<int>> pieces;
  set.get_rectangles(pieces);
  std::vector<Rect> result;
  result.reserve(pieces.size());
  for (const auto& piece : pieces)
    result.push_back({bp::xl(piece), bp::yl(piece), bp::xh(piece), bp::yh(piece)});
  return result;
}

std::vector<const Cell*> hierarchy(const Cell& top) {
  std::vector<const Cell*> order;
  std::set<const Cell*> seen;
  std::map<std::string, const Cell*> names;
  auto visit = [&](auto&& self, const Cell& cell) -> void {
    if (seen.count(&cell)) return;
    seen.insert(&cell);
    for (const Ref& ref : cell.refs()) self(self, *ref.cell);
    auto [entry, fresh] = names.emplace(cell.name(), &cell);
    if (!fresh) throw std::runtime_error("two different cells are named " + cell.name());
    order.push_back(&cell);
  };
  visit(visit, top);
  return order;
}

}  // namespace detail

Point transform(Point p, Point at, Orient orient) { return detail::apply(detail::frame_of(Ref{nullptr, at, orient}), p); }

// CELL

Cell::Cell(std::string name) : name_(std::move(name)) {
  if (name_.empty()) throw std::invalid_argument("a cell needs a name");
  for (char c : name_)
    if (c <= ' ' || c > '~') throw std::invalid_argument("cell name '" + name_ + "' has a blank or unprintable character");
}

void Cell::add(const Layer& layer, const Rect& box) {
  check_layer(*this, layer);
  std::string where = std::string(layer.name) + " rectangle " + text(box);
  check_coord(*this, box.x0, where);
  check_coord(*this, box.y0, where);
  check_coord(*this, box.x1, where);
  check_coord(*this, box.y1, where);
  if (box.x1 <= box.x0 || box.y1 <= box.y0)
    throw std::invalid_argument("cell " + name_ + ": " + where + " is empty or inverted");
  shapes_[layer].push_back({{box.x0, box.y0}, {box.x1, box.y0}, {box.x1, box.y1}, {box.x0, box.y1}});
}

void Cell::add(const Layer& layer, const Polygon& polygon) {
  check_layer(*this, layer);
  Polygon points = polygon;
  if (points.size() > 1 && points.front().x == points.back().x && points.front().y == points.back().y)
    points.pop_back();
  std::string where = std::string(layer.name) + " polygon at " + (points.empty() ? "()" : text(points.front()));
  if (points.size() < 4 || points.size() % 2 != 0)
    throw std::invalid_argument("cell " + name_ + ": " + where + " has " + std::to_string(points.size()) +
                                " vertices, a rectilinear polygon needs an even number of at least 4");
  long twice_area = 0;
  for (size_t i = 0; i < points.size(); ++i) {
    Point a = points[i], b = points[(i + 1) % points.size()];
    check_point(*this, a, where);
    if (a.x != b.x && a.y != b.y)
      throw std::invalid_argument("cell " + name_ + ": " + where + " has a diagonal edge from " + text(a) + " to " +
                                  text(b));
    if (a.x == b.x && a.y == b.y)
      throw std::invalid_argument("cell " + name_ + ": " + where + " repeats vertex " + text(a));
    twice_area += a.x * b.y - b.x * a.y;
  }
  if (twice_area == 0) throw std::invalid_argument("cell " + name_ + ": " + where + " has no area");
  shapes_[layer].push_back(std::move(points));
}

void Cell::label(const Layer& text_layer, Point at, const std::string& text_value) {
  check_layer(*this, text_layer);
  if (text_layer.datatype != 25)
    throw std::invalid_argument("cell " + name_ + ": label '" + text_value + "' is on " + detail::describe(text_layer) +
                                ", not on a text purpose");
  if (text_value.empty() || text_value.size() > 512)
    throw std::invalid_argument("cell " + name_ + ": a label needs 1 to 512 characters");
  check_point(*this, at, "label '" + text_value + "'");
  labels_.push_back({text_layer, at, text_value});
}

void Cell::pin(const Layer& drawing, const Rect& box, const std::string& net) {
  if (net.empty()) throw std::invalid_argument("cell " + name_ + ": a pin needs a net name");
  const Layer& pin_layer = pin_of(drawing);
  const Layer& text_layer = text_of(drawing);
  add(drawing, box);
  add(pin_layer, box);

  // an odd multiple of the grid has its centre between grid points, so the label snaps down
  Point centre{floor_to_grid((box.x0 + box.x1) / 2), floor_to_grid((box.y0 + box.y1) / 2)};
  label(text_layer, centre, net);
  pins_.push_back({net, drawing, box});
}

void Cell::place(const Cell& child, Point at, Orient orient) {
  check_point(*this, at, "placement of " + child.name());
  if (contains(child, this))
    throw std::invalid_argument("cell " + name_ + ": placing " + child.name() + " would make the cell contain itself");
  refs_.push_back({&child, at, orient});
}

std::map<Layer, std::vector<Polygon>> Cell::merged(bool flatten) const {
  std::map<Layer, std::vector<Polygon>> result;
  for (const auto& [layer, set] : detail::layer_sets(*this, flatten)) {
    std::vector<bp::polygon_90_data<int>> pieces;
    set.get(pieces);
    std::vector<Polygon>& out = result[layer];
    for (const auto& piece : pieces) {
      Polygon polygon;
      for (auto it = bp::begin_points(piece); it != bp::end_points(piece); ++it) {
        bp::point_data<int> p = *it;
        polygon.push_back({p.x(), p.y()});
      }
      out.push_back(std::move(polygon));
    }
  }
  return result;
}

Rect Cell::bbox() const {
  Rect box;
  bool empty = true;
  extent(*this, detail::Frame{}, box, empty);
  return box;
}

Rect Cell::outline() const {
  auto found = shapes_.find(layers::prBoundary);
  if (found == shapes_.end() || found->second.empty()) return bbox();
  Rect box;
  bool empty = true;
  for (const Polygon& polygon : found->second)
    for (Point p : polygon) grow(box, empty, p);
  return box;
}

}  // namespace geom
