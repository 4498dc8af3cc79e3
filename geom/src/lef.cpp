#include <algorithm>
#include <set>
#include <stdexcept>

#include "detail.hpp"

namespace geom {

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

namespace {

const Layer* const metals[] = {&layers::Metal1, &layers::Metal2, &layers::Metal3, &layers::Metal4};

// nm to um with up to three decimals
std::string um(Coord nm) {
  std::string sign = nm < 0 ? "-" : "";
  Coord magnitude = nm < 0 ? -nm : nm;
  std::string result = sign + std::to_string(magnitude / 1000);
  Coord fraction = magnitude % 1000;
  if (fraction) {
    std::string digits = std::to_string(fraction);
    digits.insert(0, 3 - digits.size(), '0');
    digits.erase(digits.find_last_not_of('0') + 1);
    result += "." + digits;
  }
  return result;
}

void write_rects(std::ostream& out, const Layer& layer, const std::vector<Rect>& boxes, const std::string& indent) {
  if (boxes.empty()) return;
  out << indent << "LAYER " << layer.name << " ;\n";
  for (const Rect& box : boxes)
    out << indent << "  RECT " << um(box.x0) << " " << um(box.y0) << " " << um(box.x1) << " " << um(box.y1)
        << " ;\n";
}

bool is_metal(const Layer& layer) {
  return std::any_of(std::begin(metals), std::end(metals), [&](const Layer* metal) { return *metal == layer; });
}

void check_options(const Cell& cell, const LefOptions& options, const std::vector<std::string>& nets) {
  if (options.macro_class != "BLOCK" && options.macro_class != "CORE")
    throw std::runtime_error("class '" + options.macro_class + "' is neither BLOCK nor CORE");
  if (options.macro_class == "CORE" && options.site.empty())
    throw std::runtime_error("a CORE macro needs a site");
  for (const std::string& net : nets)
    if (!options.pins.count(net)) throw std::runtime_error("pin " + net + " of " + cell.name() + " has no LEF options");
  for (const auto& [net, pin] : options.pins) {
    if (std::find(nets.begin(), nets.end(), net) == nets.end())
      throw std::runtime_error("LEF options name pin " + net + ", which " + cell.name() + " does not have");
    if (pin.direction != "INPUT" && pin.direction != "OUTPUT" && pin.direction != "INOUT")
      throw std::runtime_error("pin " + net + " has direction '" + pin.direction + "'");
    if (pin.use != "SIGNAL" && pin.use != "POWER" && pin.use != "GROUND")
      throw std::runtime_error("pin " + net + " has use '" + pin.use + "'");
  }
}

}  // namespace

void write_lef(const Cell& cell, const std::string& path, const LefOptions& options) {
  detail::write_atomically(path, "writing LEF", [&](std::ostream& out) {
    std::vector<std::string> nets;
    for (const Pin& pin : cell.pins())
      if (std::find(nets.begin(), nets.end(), pin.net) == nets.end()) nets.push_back(pin.net);
    check_options(cell, options, nets);

    Rect outline = cell.outline();
    if (outline.x0 != 0 || outline.y0 != 0)
      throw std::runtime_error("the outline of " + cell.name() + " starts at (" + std::to_string(outline.x0) + ", " +
                               std::to_string(outline.y0) + "), not at the origin");
    if (outline.x1 <= 0 || outline.y1 <= 0) throw std::runtime_error(cell.name() + " has an empty outline");

    // PIN SHAPES
    std::map<std::string, std::map<Layer, detail::Set>> pin_sets;
    std::map<Layer, detail::Set> all_pins;
    for (const Pin& pin : cell.pins()) {
      if (!is_metal(pin.layer))
        throw std::runtime_error("pin " + pin.net + " is on " + detail::describe(pin.layer) + ", not on Metal1 to Metal4");
      bp::rectangle_data<int> box(static_cast<int>(pin.box.x0), static_cast<int>(pin.box.y0),
                                  static_cast<int>(pin.box.x1), static_cast<int>(pin.box.y1));
      pin_sets[pin.net][pin.layer].insert(box);
      all_pins[pin.layer].insert(box);
    }

    out.precision(17);
    out << "VERSION 5.8 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << cell.name() << "\n";
    out << "  CLASS " << options.macro_class << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name() << " 0 0 ;\n";
    out << "  SIZE " << um(outline.x1) << " BY " << um(outline.y1) << " ;\n";
    if (!options.symmetry.empty()) out << "  SYMMETRY " << options.symmetry << " ;\n";
    if (!options.site.empty()) out << "  SITE " << options.site << " ;\n";

    for (const std::string& net : nets) {
      const LefPin& pin = options.pins.at(net);
      out << "  PIN " << net << "\n";
      out << "    DIRECTION " << pin.direction << " ;\n";
      out << "    USE " << pin.use << " ;\n";
      out << "    PORT\n";
      for (const Layer* metal : metals) {
        auto found = pin_sets[net].find(*metal);
        if (found != pin_sets[net].end()) write_rects(out, *metal, detail::rectangles(found->second), "      ");
      }
      out << "    END\n";
      out << "  END " << net << "\n";
    }

    // OBSTRUCTIONS
    std::map<Layer, detail::Set> sets = detail::layer_sets(cell, true);
    std::vector<std::pair<const Layer*, std::vector<Rect>>> blocked;
    for (const Layer* metal : metals) {
      auto found = sets.find(*metal);
      if (found == sets.end()) continue;
      detail::Set rest = found->second;
      auto pins = all_pins.find(*metal);
      if (pins != all_pins.end()) rest -= pins->second;
      std::vector<Rect> boxes = detail::rectangles(rest);
      if (!boxes.empty()) blocked.emplace_back(metal, std::move(boxes));
    }
    if (!blocked.empty()) {
      out << "  OBS\n";
      for (const auto& [metal, boxes] : blocked) write_rects(out, *metal, boxes, "    ");
      out << "  END\n";
    }

    out << "END " << cell.name() << "\n\n";
    out << "END LIBRARY\n";
  });
}

}  // namespace geom
