#pragma once

#include <string>
#include <vector>

namespace urrail::fit {

double median(std::vector<double> values);

struct Bin {
  double low = 0;
  double high = 0;
  int count = 0;
};

// relative errors in percent, in bins of 10% to 100% and wider ones past it
std::vector<Bin> histogram(const std::vector<double>& percent);

}
