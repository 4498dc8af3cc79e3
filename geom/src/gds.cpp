#include <cmath>
#include <cstdint>
#include <stdexcept>

#include "detail.hpp"

namespace geom {

namespace {

// RECORD TYPES
enum : std::uint16_t {
  HEADER = 0x0002,
  BGNLIB = 0x0102,
  LIBNAME = 0x0206,
  UNITS = 0x0305,
  ENDLIB = 0x0400,
  BGNSTR = 0x0502,
  STRNAME = 0x0606,
  ENDSTR = 0x0700,
  BOUNDARY = 0x0800,
  SREF = 0x0A00,
  TEXT = 0x0C00,
  LAYER = 0x0D02,
  DATATYPE = 0x0E02,
  XY = 0x1003,
  ENDEL = 0x1100,
  SNAME = 0x1206,
  TEXTTYPE = 0x1602,
  STRING = 0x1906,
  STRANS = 0x1A01,
  ANGLE = 0x1C05,
};

constexpr size_t max_boundary_points = 8190;  // XY record limit, closing point included

class Stream {
 public:
  explicit Stream(std::ostream& out) : out_(out) {}

  void record(std::uint16_t type, const std::string& payload = {}) {
    size_t length = 4 + payload.size();
    if (length > 0xFFFF) throw std::runtime_error("GDSII record too long");
    put16(static_cast<std::uint16_t>(length));
    put16(type);
    out_.write(payload.data(), static_cast<std::streamsize>(payload.size()));
  }

  void shorts(std::uint16_t type, std::initializer_list<std::int16_t> values) {
    std::string payload;
    for (std::int16_t value : values) append16(payload, static_cast<std::uint16_t>(value));
    record(type, payload);
  }

  void text(std::uint16_t type, const std::string& value) {
    std::string payload = value;
    if (payload.size() % 2) payload.push_back('\0');
    record(type, payload);
  }

  void reals(std::uint16_t type, std::initializer_list<double> values) {
    std::string payload;
    for (double value : values) append_real(payload, value);
    record(type, payload);
  }

  void points(const std::vector<Point>& values) {
    std::string payload;
    for (Point p : values) {
      append32(payload, static_cast<std::uint32_t>(static_cast<std::int32_t>(p.x)));
      append32(payload, static_cast<std::uint32_t>(static_cast<std::int32_t>(p.y)));
    }
    record(XY, payload);
  }

 private:
  static void append16(std::string& s, std::uint16_t v) {
    s.push_back(static_cast<char>(v >> 8));
    s.push_back(static_cast<char>(v & 0xFF));
  }

  static void append32(std::string& s, std::uint32_t v) {
    append16(s, static_cast<std::uint16_t>(v >> 16));
    append16(s, static_cast<std::uint16_t>(v & 0xFFFF));
  }

  // excess-64 base-16 real: sign bit, 7 bit exponent, 56 bit mantissa in [1/16, 1)
  static void append_real(std::string& s, double value) {
    std::uint64_t bits = 0;
    if (value != 0) {
      std::uint64_t sign = value < 0 ? 1 : 0;
      double magnitude = std::fabs(value);
      int exponent = 64;
      while (magnitude >= 1) {
        magnitude /= 16;
        ++exponent;
      }
      while (magnitude < 1.0 / 16) {
        magnitude *= 16;
        --exponent;
      }
      auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(magnitude, 56)));
      if (mantissa >> 56) {  // rounding reached 1.0
        mantissa >>= 4;
        ++exponent;
      }
      bits = (sign << 63) | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
    }
    append32(s, static_cast<std::uint32_t>(bits >> 32));
    append32(s, static_cast<std::uint32_t>(bits & 0xFFFFFFFF));
  }

  void put16(std::uint16_t v) {
    char bytes[2] = {static_cast<char>(v >> 8), static_cast<char>(v & 0xFF)};
    out_.write(bytes, 2);
  }

  std::ostream& out_;
};

void write_structure(Stream& gds, const Cell& cell) {
  gds.shorts(BGNSTR, {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0});
  gds.text(STRNAME, cell.name());

  // SHAPES
  for (const auto& [layer, polygons] : cell.shapes()) {
    for (const Polygon& polygon : polygons) {
      if (polygon.size() + 1 > max_boundary_points)
        throw std::runtime_error("cell " + cell.name() + ": a " + std::string(layer.name) + " polygon has " +
                                 std::to_string(polygon.size()) + " vertices, more than GDSII allows");
      std::vector<Point> closed = polygon;
      closed.push_back(polygon.front());
      gds.record(BOUNDARY);
      gds.shorts(LAYER, {static_cast<std::int16_t>(layer.layer)});
      gds.shorts(DATATYPE, {static_cast<std::int16_t>(layer.datatype)});
      gds.points(closed);
      gds.record(ENDEL);
    }
  }

  // LABELS
  for (const Label& label : cell.labels()) {
    gds.record(TEXT);
    gds.shorts(LAYER, {static_cast<std::int16_t>(label.layer.layer)});
    gds.shorts(TEXTTYPE, {static_cast<std::int16_t>(label.layer.datatype)});
    gds.points({label.at});
    gds.text(STRING, label.text);
    gds.record(ENDEL);
  }

  // REFERENCES
  for (const Ref& ref : cell.refs()) {
    gds.record(SREF);
    gds.text(SNAME, ref.cell->name());

    // MY is a reflection about the x axis turned by 180 degrees
    bool reflect = ref.orient == Orient::MX || ref.orient == Orient::MY;
    bool turn = ref.orient == Orient::MY || ref.orient == Orient::R180;
    if (reflect || turn) {
      gds.shorts(STRANS, {static_cast<std::int16_t>(reflect ? 0x8000 : 0)});
      if (turn) gds.reals(ANGLE, {180.0});
    }
    gds.points({ref.at});
    gds.record(ENDEL);
  }

  gds.record(ENDSTR);
}

}  // namespace

void write_gds(const Cell& top, const std::string& path) {
  detail::write_atomically(path, "writing GDSII", [&](std::ostream& out) {
    std::vector<const Cell*> cells = detail::hierarchy(top);
    Stream gds(out);
    gds.shorts(HEADER, {600});

    // zero dates keep the stream the same from build to build
    gds.shorts(BGNLIB, {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0});
    gds.text(LIBNAME, top.name());
    gds.reals(UNITS, {1e-3, 1e-9});
    for (const Cell* cell : cells) write_structure(gds, *cell);
    gds.record(ENDLIB);
  });
}

}  // namespace geom
