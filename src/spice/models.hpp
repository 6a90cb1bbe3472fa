#pragma once

#include <string>
#include <utility>
#include <vector>

namespace urrail::spice {

struct ModelFile {
  std::string path;
  std::string sha256;
};

// every file that a .lib section pulls in, through nested .include and .lib lines
std::vector<ModelFile> model_files(const std::string& library, const std::string& section);

std::string model_hash_lines(const std::vector<ModelFile>& files);

}
