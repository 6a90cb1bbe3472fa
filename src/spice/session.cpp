#include "spice/session.hpp"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cstdlib>

namespace urrail::spice {

namespace {

Session* active = nullptr;
bool initialised = false;

int send_char(char* text, int, void*) {
  if (active) active->receive(text);
  return 0;
}

int send_status(char*, int, void*) { return 0; }

// a C callback must not throw through ngspice, so the request is recorded and raised later
int controlled_exit(int status, NG_BOOL, NG_BOOL, int, void*) {
  if (active) active->exit_requested(status);
  return 0;
}

int thread_running(NG_BOOL, int, void*) { return 0; }

bool contains(const std::string& text, const char* part) { return text.find(part) != std::string::npos; }

}

bool is_error_line(const std::string& line) {
  // ngspice reports its stepping progress as notes on stderr; every other stderr line is an error
  if (line.rfind("stderr", 0) == 0 && line.rfind("stderr Note:", 0) != 0) return true;
  std::string lower = line;
  std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
  return contains(lower, "error") || contains(lower, "stepping failed") || contains(lower, "singular matrix") ||
         contains(lower, "timestep too small") || contains(lower, "no convergence");
}

Session::Session() {
  if (active) throw SpiceError("a process holds one ngspice session");
  setenv("OMP_NUM_THREADS", "1", 1);
  active = this;
  if (!initialised) {
    ngSpice_Init(send_char, send_status, controlled_exit, nullptr, nullptr, thread_running, nullptr);
    initialised = true;
  }
  command("set ngbehavior=hsa");
  command("set ng_nomodcheck");

  // ngspice starts two OpenMP threads for the device models unless told otherwise, whatever OMP_NUM_THREADS says
  command("set num_threads=1");
}

Session::~Session() {
  ngSpice_Command(const_cast<char*>("remcirc"));
  active = nullptr;
}

void Session::receive(const std::string& line) {
  output_.push_back(line);
  if (is_error_line(line)) errors_.push_back(line);
}

void Session::exit_requested(int status) {
  exited_ = true;
  exit_status_ = status;
}

void Session::check(const std::string& what) {
  if (exited_) throw SpiceError("ngspice exited (status " + std::to_string(exit_status_) + ") in " + what);
  if (!errors_.empty()) {
    std::string message = what + " failed:";
    for (const auto& line : errors_) message += "\n  " + line;
    throw SpiceError(message);
  }
}

void Session::load(const std::vector<std::string>& circuit) {
  if (circuit.empty() || circuit.back() != ".end") throw SpiceError("a circuit ends with .end");
  output_.clear();
  errors_.clear();
  ngSpice_Command(const_cast<char*>("remcirc"));
  output_.clear();
  errors_.clear();
  std::vector<char*> lines;
  for (const auto& line : circuit) lines.push_back(const_cast<char*>(line.c_str()));
  lines.push_back(nullptr);
  int status = ngSpice_Circ(lines.data());
  if (status != 0) errors_.push_back("ngSpice_Circ returned " + std::to_string(status));
  check("loading " + circuit.front());
}

void Session::command(const std::string& line) {
  output_.clear();
  errors_.clear();
  int status = ngSpice_Command(const_cast<char*>(line.c_str()));
  if (status != 0) errors_.push_back("ngSpice_Command returned " + std::to_string(status));
  check("'" + line + "'");
}

double Session::value(const std::string& vector) const {
  auto values = real_vector(vector);
  if (values.size() != 1) throw SpiceError("vector " + vector + " is not a scalar");
  return values[0];
}

std::vector<double> Session::real_vector(const std::string& vector) const {
  pvector_info info = ngGet_Vec_Info(const_cast<char*>(vector.c_str()));
  if (!info || info->v_length <= 0) throw SpiceError("no vector " + vector);
  if (!info->v_realdata) throw SpiceError("vector " + vector + " is complex");
  return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
}

std::vector<std::complex<double>> Session::complex_vector(const std::string& vector) const {
  pvector_info info = ngGet_Vec_Info(const_cast<char*>(vector.c_str()));
  if (!info || info->v_length <= 0) throw SpiceError("no vector " + vector);
  std::vector<std::complex<double>> values;
  for (int i = 0; i < info->v_length; ++i) {
    if (info->v_compdata)
      values.emplace_back(info->v_compdata[i].cx_real, info->v_compdata[i].cx_imag);
    else
      values.emplace_back(info->v_realdata[i], 0.0);
  }
  return values;
}

std::vector<std::string> Session::vectors() const {
  std::vector<std::string> names;
  char* plot = ngSpice_CurPlot();
  if (!plot) return names;
  char** all = ngSpice_AllVecs(plot);
  for (int i = 0; all && all[i]; ++i) names.push_back(all[i]);
  return names;
}

}
