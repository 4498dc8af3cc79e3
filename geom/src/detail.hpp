#pragma once
#include <boost/polygon/polygon.hpp>
#include <functional>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "geom/cell.hpp"

namespace geom::detail {

using Set = boost::polygon::polygon_90_set_data<int>;

struct Frame {
  bool flip_x = false;  // x -> -x
  bool flip_y = false;  // y -> -y
  Point at;
};

Frame frame_of(const Ref& ref);
Frame compose(const Frame& outer, const Frame& inner);
Point apply(const Frame& frame, Point p);

std::string describe(const Layer& layer);
bool known(const Layer& layer);

// shapes per layer as Boost.Polygon sets, with every child's under flatten
std::map<Layer, Set> layer_sets(const Cell& cell, bool flatten);

std::vector<Rect> rectangles(const Set& set);

// the cell and every cell under it, each once, children ahead of their parents
std::vector<const Cell*> hierarchy(const Cell& top);

// runs body on a stream to a temporary file beside path, then renames it over path;
// on any failure both files are removed and std::runtime_error is thrown
void write_atomically(const std::string& path, const std::string& what,
                      const std::function<void(std::ostream&)>& body);

}  // namespace geom::detail
