// =============================================================================
// lane_harness.cpp : Verilated rx_top driven from a lane capture file
// =============================================================================

#include <cerrno>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vrx_top.h"
#include "verilated.h"

namespace {

// -----------------------------------------------------------------------------
// Schedule
// -----------------------------------------------------------------------------

constexpr int ResetCycles   = 32;  // ck0 cycles with rst_n low (4 word clocks)
constexpr int RegisterRise  = 2;   // first word_clock rise with the word reset released
constexpr int LeadWords     = 12;  // idle words between reset release and data
constexpr int WordOffset    = 3;   // ck0 cycles from a word_clock rise to a word's first line
constexpr int DecisionRise  = 6;   // word_clock rises from there to the word's decisions
constexpr int CyclesPerWord = 8;

// register map
constexpr int Control       = 0x00;
constexpr int Status        = 0x01;
constexpr int DfeTap        = 0x16;
constexpr int FfePre        = 0x17;
constexpr int FfePost       = 0x18;
constexpr int Manual        = 0x0001;
constexpr int RunLoops      = 0x0004;
constexpr int WriteError    = 0x0040;

struct Options {
  std::string capture;
  int         ffe_pre  = 0;
  int         ffe_post = 0;
  int         dfe_tap  = 0;
};

struct Line {
  uint8_t slice0;
  uint8_t slice1;
};

struct Access {
  int address;
  int data;
};

[[noreturn]] void fail(const std::string& message) {
  std::fprintf(stderr, "lane_harness: %s\n", message.c_str());
  std::exit(2);
}

// -----------------------------------------------------------------------------
// Options
// -----------------------------------------------------------------------------

int parse_code(const std::string& name, const char* text, int low, int high) {
  char* end = nullptr;
  errno = 0;
  const long value = std::strtol(text, &end, 10);
  if (errno != 0 || end == text || *end != '\0' || value < low || value > high)
    fail(name + " needs an integer in " + std::to_string(low) + ".." + std::to_string(high) +
         ", got '" + text + "'");
  return static_cast<int>(value);
}

Options parse_options(int argc, char** argv) {
  Options options;
  bool    seen[4] = {false, false, false, false};
  for (int i = 1; i < argc; i++) {
    const std::string name = argv[i];
    if (i + 1 >= argc) fail("option " + name + " needs a value");
    const char* value = argv[++i];
    if (name == "--capture") {
      options.capture = value;
      seen[0] = true;
    } else if (name == "--ffe-pre") {
      options.ffe_pre = parse_code(name, value, -32, 31);
      seen[1] = true;
    } else if (name == "--ffe-post") {
      options.ffe_post = parse_code(name, value, -32, 31);
      seen[2] = true;
    } else if (name == "--dfe-tap") {
      options.dfe_tap = parse_code(name, value, -128, 0);
      seen[3] = true;
    } else {
      fail("unknown option " + name);
    }
  }
  if (!(seen[0] && seen[1] && seen[2] && seen[3]))
    fail("usage: lane_harness --capture FILE --ffe-pre N --ffe-post N --dfe-tap N");
  return options;
}

// -----------------------------------------------------------------------------
// Capture file
// -----------------------------------------------------------------------------

// q6..q0 as 7 characters; q6 lands on bit 6 of the port
bool parse_thermometer(const std::string& text, uint8_t& value) {
  if (text.size() != 7) return false;
  value = 0;
  for (const char bit : text) {
    if (bit != '0' && bit != '1') return false;
    value = static_cast<uint8_t>((value << 1) | (bit == '1'));
  }
  return true;
}

// Same reading as the model's: blank lines and '#' lines are skipped, and a
// data line is two whitespace-separated thermometer strings, slice 0 first.
std::vector<Line> read_capture(const std::string& path) {
  std::ifstream file(path);
  if (!file) fail("cannot open capture " + path);

  std::vector<Line> lines;
  std::string       text;
  int               number = 0;
  while (std::getline(file, text)) {
    number++;
    std::istringstream fields(text);
    std::string        even, odd, extra;
    if (!(fields >> even) || even[0] == '#') continue;
    Line line{};
    if (!(fields >> odd) || (fields >> extra) || !parse_thermometer(even, line.slice0) ||
        !parse_thermometer(odd, line.slice1))
      fail(path + ":" + std::to_string(number) + ": not two 7-bit thermometer strings");
    lines.push_back(line);
  }
  if (file.bad()) fail("read error on " + path);
  if (lines.empty()) fail(path + " holds no data lines");
  return lines;
}

}  // namespace

// -----------------------------------------------------------------------------
// Run
// -----------------------------------------------------------------------------

int main(int argc, char** argv) {
  const Options           options = parse_options(argc, argv);
  const std::vector<Line> capture = read_capture(options.capture);

  // The last line is only the pre-cursor neighbour of the bit before it, so
  // it is never decided or counted. Idle lines (all comparators low, code 0)
  // go in front so that the line before it ends a word, and the PRBS counters
  // stop there.
  const int lines_total = static_cast<int>(capture.size());
  const int lines_decided = lines_total - 1;
  if (lines_decided < 1) fail(options.capture + " holds one data line, so nothing to decide");
  const int padding = (CyclesPerWord - lines_decided % CyclesPerWord) % CyclesPerWord;
  const int words   = (padding + lines_decided) / CyclesPerWord;

  // manual mode and the taps as 16-bit two's complement, each read back
  const std::vector<Access> writes = {
      {Control, Manual | RunLoops},
      {FfePre,  options.ffe_pre & 0xFFFF},
      {FfePost, options.ffe_post & 0xFFFF},
      {DfeTap,  options.dfe_tap & 0xFFFF},
  };
  const std::vector<Access> reads = {
      {Status,  0},
      {FfePre,  options.ffe_pre & 0xFFFF},
      {FfePost, options.ffe_post & 0xFFFF},
      {DfeTap,  options.dfe_tap & 0xFFFF},
  };
  const long read_rise = RegisterRise + static_cast<long>(writes.size()) + 1;

  const auto context = std::make_unique<VerilatedContext>();
  context->commandArgs(argc, argv);
  const auto top = std::make_unique<Vrx_top>(context.get());

  top->reg_addr  = Status;
  top->reg_wdata = 0;
  top->reg_write = 0;
  top->therm0    = 0;
  top->therm1    = 0;
  top->ck0       = 0;
  top->ck180     = 0;
  top->rst_n     = 0;
  top->eval();

  std::vector<int> decided;
  long             cycle      = 0;
  long             first_rise = -1;
  long             data_start = -1;
  bool             done       = false;
  const long       cycle_limit =
      ResetCycles + static_cast<long>(words + LeadWords + DecisionRise + 4) * CyclesPerWord;

  while (!done) {
    if (cycle == ResetCycles) top->rst_n = 1;

    Line line{0, 0};
    const long index = cycle - data_start - padding;
    if (data_start >= 0 && index >= 0 && index < lines_total)
      line = capture[static_cast<size_t>(index)];

    // ck0 rises, slice 0 samples
    const bool word_before = top->word_clock;
    top->ck0   = 1;
    top->ck180 = 0;
    top->eval();

    // Word w of the padded capture starts WordOffset cycles after rise
    // LeadWords + w, is in rx_deser's word register after rise LeadWords + w + 2
    // and leaves rx_dfe after rise LeadWords + w + 6. The PRBS counters have
    // checked the last decided word one rise later, and the word holding the
    // last line not yet.
    if (!word_before && top->word_clock) {
      if (first_rise < 0) {
        first_rise = cycle;
        data_start = cycle + WordOffset + LeadWords * CyclesPerWord;
      }
      const long rise = (cycle - first_rise) / CyclesPerWord;
      const long word = rise - LeadWords - DecisionRise;
      if (word >= 0 && word < words)
        for (int n = 0; n < 16; n++) decided.push_back((top->decisions >> n) & 1);
      done = word == words;

      // register port: one write a word clock, taken at the next rise
      const long write = rise - RegisterRise;
      top->reg_write = 0;
      if (write >= 0 && write < static_cast<long>(writes.size())) {
        top->reg_addr  = static_cast<uint8_t>(writes[static_cast<size_t>(write)].address);
        top->reg_wdata = static_cast<uint16_t>(writes[static_cast<size_t>(write)].data);
        top->reg_write = 1;
      }
      const long read = rise - read_rise;
      if (read >= 0 && read < static_cast<long>(reads.size())) {
        const Access& access = reads[static_cast<size_t>(read)];
        top->reg_addr = static_cast<uint8_t>(access.address);
        top->eval();
        const int value = top->reg_rdata;
        if (access.address == Status) {
          if (value & WriteError) fail("rx_top refused a register write");
        } else if (value != access.data) {
          fail("register " + std::to_string(access.address) + " reads " + std::to_string(value) +
               " after writing " + std::to_string(access.data));
        }
      }
    }

    // slice 0 latch output changes 60 to 80 ps after ck0, held past ck180
    top->therm0 = line.slice0;
    top->eval();

    // ck180 rises, slice 1 samples
    top->ck0   = 0;
    top->ck180 = 1;
    top->eval();

    top->therm1 = line.slice1;
    top->eval();

    if (++cycle > cycle_limit) fail("rx_top gave no word clock");
  }

  // ---------------------------------------------------------------------------
  // Report
  // ---------------------------------------------------------------------------

  std::string bits;
  for (size_t n = 2 * static_cast<size_t>(padding); n < decided.size(); n++)
    bits.push_back(decided[n] ? '1' : '0');
  if (bits.size() != 2 * static_cast<size_t>(lines_decided))
    fail("decision count does not match the capture");

  std::printf("decisions = %s\n", bits.c_str());
  std::printf("prbs_errors = %u\n", top->prbs_errors);
  std::printf("prbs_bits = %u\n", top->prbs_bits);
  std::printf("prbs_lock = %d\n", top->prbs_lock ? 1 : 0);

  top->final();
  return 0;
}
