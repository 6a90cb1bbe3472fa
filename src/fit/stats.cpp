#include "fit/stats.hpp"

#include "fit/pwl.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace urrail::fit {

double median(std::vector<double> values) {
  if (values.empty()) throw FitError("median of no values");
  for (double value : values)
    if (!std::isfinite(value)) throw FitError("median of a value that is not finite");
  std::sort(values.begin(), values.end());
  size_t middle = values.size() / 2;
  if (values.size() % 2) return values[middle];
  return 0.5 * (values[middle - 1] + values[middle]);
}

std::vector<Bin> histogram(const std::vector<double>& percent) {
  std::vector<Bin> bins;
  for (int low = 0; low < 100; low += 10) bins.push_back({double(low), double(low + 10), 0});
  bins.push_back({100, 200, 0});
  bins.push_back({200, 500, 0});
  bins.push_back({500, std::numeric_limits<double>::infinity(), 0});
  for (double value : percent) {
    if (!std::isfinite(value) || value < 0) throw FitError("histogram of a value that is not a finite error");
    for (auto& bin : bins)
      if (value >= bin.low && value < bin.high) {
        ++bin.count;
        break;
      }
  }
  return bins;
}

}
