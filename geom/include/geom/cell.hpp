#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "geom/layers.hpp"

namespace geom {

using Coord = long;  // nm, 1 nm database unit

struct Point {
  Coord x = 0, y = 0;
};

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
};

using Polygon = std::vector<Point>;  // rectilinear, closed implicitly

enum class Orient { R0, MX, MY, R180 };  // MX mirrors about the x axis, MY about the y axis

struct Label {
  Layer layer;  // a text purpose (x/25)
  Point at;
  std::string text;
};

class Cell;

struct Ref {
  const Cell* cell;
  Point at;
  Orient orient;
};

struct Pin {
  std::string net;
  Layer layer;  // drawing layer
  Rect box;
};

// A cell holds rectangles and rectilinear polygons per layer, text labels and placed references.
// Every coordinate must lie on the 5 nm grid; add() and friends throw std::invalid_argument
// for an off-grid coordinate or an empty or inverted rectangle.
class Cell {
 public:
  explicit Cell(std::string name);

  const std::string& name() const { return name_; }

  void add(const Layer& layer, const Rect& box);
  void add(const Layer& layer, const Polygon& polygon);
  void label(const Layer& text_layer, Point at, const std::string& text);

  // the shape on the drawing layer, the same box on its pin purpose and a label at its centre
  void pin(const Layer& drawing, const Rect& box, const std::string& net);

  void place(const Cell& child, Point at, Orient orient = Orient::R0);

  const std::map<Layer, std::vector<Polygon>>& shapes() const { return shapes_; }
  const std::vector<Label>& labels() const { return labels_; }
  const std::vector<Ref>& refs() const { return refs_; }
  const std::vector<Pin>& pins() const { return pins_; }

  // union of each layer's shapes (Boost.Polygon), own shapes and, with flatten, every child's
  std::map<Layer, std::vector<Polygon>> merged(bool flatten = false) const;

  // box of all shapes, flattened
  Rect bbox() const;

  // the prBoundary box if one is drawn, else bbox()
  Rect outline() const;

 private:
  std::string name_;
  std::map<Layer, std::vector<Polygon>> shapes_;
  std::vector<Label> labels_;
  std::vector<Ref> refs_;
  std::vector<Pin> pins_;
};

Point transform(Point p, Point at, Orient orient);

// GDSII stream of top and every cell under it, 1 nm database unit, 1 um user unit.
// Throws std::runtime_error and leaves no file behind if anything fails.
void write_gds(const Cell& top, const std::string& path);

struct LefPin {
  std::string direction = "INPUT";  // INPUT OUTPUT INOUT
  std::string use = "SIGNAL";       // SIGNAL POWER GROUND
};

struct LefOptions {
  std::string macro_class = "BLOCK";  // BLOCK, or CORE with site
  std::string site;                   // CoreSite for row cells
  std::string symmetry = "X Y";
  std::map<std::string, LefPin> pins;  // every pin net must be listed, else write_lef throws
};

// LEF MACRO from the cell's outline, pins from pin() shapes and OBS for all other metal.
// Throws std::runtime_error and leaves no file behind if anything fails.
void write_lef(const Cell& cell, const std::string& path, const LefOptions& options);

}  // namespace geom
