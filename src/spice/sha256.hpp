#pragma once

#include <string>

namespace urrail::spice {

std::string sha256_hex(const std::string& data);
std::string sha256_file(const std::string& path);

}
