// Converter bench of the model: enables, waits for calibration, then converts a sine, a
// ramp or a list of levels at 10 MS/s and writes one code a line.
#include "Vadc_model_top.h"
#include "verilated.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

namespace {

const long HALF_PS = 2500;          // clk_bit at 200 MHz
const long SAMPLE_PS = 100000;      // clk_s at 10 MHz
const long EDGE_PS = 17500;         // clk_s edge to the top switch opening: half a cycle and three
const double FULL_SCALE = 1.6;
const long CYCLE_LIMIT = 1000;      // calibration must end within this many clk_bit cycles

std::string option(int argc, char** argv, const char* name, const char* fallback) {
  std::string prefix = std::string("+") + name + "=";
  for (int i = 1; i < argc; i++)
    if (std::strncmp(argv[i], prefix.c_str(), prefix.size()) == 0) return argv[i] + prefix.size();
  return fallback;
}

void fail(const std::string& message) {
  std::fprintf(stderr, "adc_model: %s\n", message.c_str());
  std::exit(1);
}

}  // namespace

int main(int argc, char** argv) {
  auto context = new VerilatedContext;
  context->commandArgs(argc, argv);
  auto top = new Vadc_model_top{context};

  std::string mode = option(argc, argv, "mode", "sine");
  std::string codes_path = option(argc, argv, "codes", "codes.txt");
  long count = std::atol(option(argc, argv, "count", "4096").c_str());
  double cycles = std::atof(option(argc, argv, "cycles", "2003").c_str());
  double amplitude_dbfs = std::atof(option(argc, argv, "amplitude_dbfs", "-1").c_str());
  double ramp_over = std::atof(option(argc, argv, "ramp_over", "0.005").c_str());

  // levels, one input a line
  std::vector<double> levels;
  if (mode == "levels") {
    std::string path = option(argc, argv, "levels", "");
    FILE* file = std::fopen(path.c_str(), "r");
    if (!file) fail("cannot open levels file '" + path + "'");
    double value;
    while (std::fscanf(file, "%lf", &value) == 1) levels.push_back(value);
    std::fclose(file);
    if (levels.empty()) fail("no levels in " + path);
    count = levels.size();
  } else if (mode != "sine" && mode != "ramp") {
    fail("unknown mode " + mode);
  }
  if (count < 1) fail("count must be positive");

  // input at sample n plus a fraction
  auto input = [&](double x) {
    if (mode == "sine")
      return FULL_SCALE / 2.0 * std::pow(10.0, amplitude_dbfs / 20.0) * std::sin(2.0 * M_PI * cycles * x / count);
    if (mode == "ramp") return (FULL_SCALE / 2.0 + ramp_over) * (2.0 * x / count - 1.0);
    long n = std::lround(std::floor(x));
    return levels[n < 0 ? 0 : n % levels.size()];
  };

  FILE* out = std::fopen(codes_path.c_str(), "w");
  if (!out) fail("cannot write " + codes_path);

  long time = 0;
  top->clk_bit = 0;
  top->clk_s = 0;
  top->en = 0;
  top->vin = 0.0;
  top->eval();

  // enable, calibrate
  long cycle = 0;
  while (!top->cal_valid || top->clk_bit) {
    time += HALF_PS;
    context->time(time);
    top->clk_bit = !top->clk_bit;
    if (time >= 4 * HALF_PS) top->en = 1;
    top->eval();
    if (top->clk_bit && ++cycle > CYCLE_LIMIT) fail("calibration did not end");
  }

  // one clk_s edge a sample, on a falling clk_bit edge; the input is set twice before the
  // sampling edge so that the model reads its slope
  long start = time;
  long taken = 0;
  int last_done = top->done;
  while (taken < count) {
    long phase = (time - start) % SAMPLE_PS;
    if (phase == EDGE_PS - HALF_PS) {
      for (long offset : {long(500), long(125)}) {
        long at = time + HALF_PS - offset;
        context->time(at);
        top->vin = input(double(at - start - EDGE_PS) / SAMPLE_PS);
        top->eval();
      }
    }
    time += HALF_PS;
    context->time(time);
    top->clk_bit = !top->clk_bit;
    phase = (time - start) % SAMPLE_PS;
    if (phase == 0) top->clk_s = 1;
    if (phase == SAMPLE_PS / 2) top->clk_s = 0;
    top->eval();
    if (top->done && !last_done) {
      std::fprintf(out, "%d\n", int(top->code));
      taken++;
    }
    last_done = top->done;
  }
  std::fclose(out);
  std::printf("ra_trim %d cmp_trim %d\n", int(top->ra_trim), int(top->cmp_trim));
  top->final();
  delete top;
  delete context;
  return 0;
}
