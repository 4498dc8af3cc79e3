#include <cstdio>
#include <fstream>
#include <stdexcept>

#include <unistd.h>

#include "detail.hpp"

namespace geom::detail {

void write_atomically(const std::string& path, const std::string& what,
                      const std::function<void(std::ostream&)>& body) {
  std::string temporary = path + ".tmp" + std::to_string(::getpid());
  try {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) throw std::runtime_error("cannot open " + temporary + " for writing");
    body(out);
    out.flush();
    out.close();
    if (!out) throw std::runtime_error("cannot write " + temporary);
    if (std::rename(temporary.c_str(), path.c_str()) != 0)
      throw std::runtime_error("cannot rename " + temporary + " to " + path);
  } catch (const std::exception& error) {
    // a stale result from an earlier run would pass for this one, so it goes too
    std::remove(temporary.c_str());
    std::remove(path.c_str());
    throw std::runtime_error(what + " " + path + ": " + error.what());
  }
}

}  // namespace geom::detail
