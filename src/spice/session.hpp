#pragma once

#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

namespace urrail::spice {

struct SpiceError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// libngspice keeps global state, so a process holds at most one session
class Session {
 public:
  Session();
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  void load(const std::vector<std::string>& circuit);
  void command(const std::string& line);

  double value(const std::string& vector) const;
  std::vector<double> real_vector(const std::string& vector) const;
  std::vector<std::complex<double>> complex_vector(const std::string& vector) const;
  std::vector<std::string> vectors() const;

  const std::vector<std::string>& output() const { return output_; }

  // used by the callbacks
  void receive(const std::string& line);
  void exit_requested(int status);

 private:
  void check(const std::string& what);

  std::vector<std::string> output_;
  std::vector<std::string> errors_;
  bool exited_ = false;
  int exit_status_ = 0;
};

bool is_error_line(const std::string& line);

}
