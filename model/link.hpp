#pragma once

#include "model.hpp"

#include <array>
#include <cstdint>
#include <functional>
#include <memory>

namespace model {

struct LinkOptions {
    double jitter_ps = 0.0;      // rms, on every slicer instant
    double noise_mv = 0.0;       // rms, at each slicer's input
    std::uint64_t seed = 1;
    std::array<double, slicer_count> slicer_offset_mv{}; // added to each slicer's measured offset (slicer_offset.table)
    int release_edge = 0;          // forwarded-clock cycles (125 ps) after the circuits' divider release, 0..7
    double deser_clock_ps = 50.0;  // rx_deser ck2 after f0
    double select_delay_ps = 40.0; // rx_logic ck2 edge to its codes and write start at the analog lines
    int request_delay_words = 8;   // pattern request through the controller to the TX
    int tx_reset_words = 4;
    int rx_reset_words = 4;
    double drift_ps_per_word = 0.0; // data arrival moving against the clocks
    double data_delay_ps = 0.0;     // extra data delay from the start, room for drift earlier
};

struct Codes {
    int data_code = 0;
    int edge_code = 0;
    int deser_wphase = 0;
    bool deser_wstart = false;
    std::array<int, slicer_count> trim{};
    int zp = 8;
    int zn = 8;
};

struct WordRecord {
    double time_ps = 0.0;
    std::uint16_t word = 0;
    bool valid = false;
};

// Bit-by-bit link around the Verilated tx_logic and rx_logic. Without
// tables only the TX runs, for zcal on the replica's table.
class Link {
public:
    Link(const ZcalTable &zcal, const Tables *tables, const LinkOptions &options);
    ~Link();
    Link(const Link &) = delete;
    Link &operator=(const Link &) = delete;

    // RUNNING
    // Process clock edges until the predicate holds after an edge; false at the limit
    bool run_until(const std::function<bool()> &done, double most_ps);
    void run_for(double duration_ps);
    double now_ps() const;

    // TX
    bool clock_running() const;
    int zp() const;
    int zn() const;
    bool tx_reset_done() const;
    std::uint16_t read_tx_register(int address);
    void write_tx_register(int address, std::uint16_t data);
    void set_user_word(std::uint16_t word);
    const Bits &line() const; // data bit sent in each slot, from slot 0

    // RX
    bool rx_running() const;
    bool rx_reset_done() const;
    bool training_done() const;
    bool training_error() const;
    bool word_valid() const;
    bool pattern_request() const;
    Codes codes() const;
    // For the trace: rx_logic internals, read without a register access, so the run is unchanged
    int training_state() const;        // training's state, 1 start .. 8 stopped
    int word_errors() const;           // PRBS checker's bit errors in the current word
    std::uint16_t read_rx_register(int address);
    void write_rx_register(int address, std::uint16_t data);
    long rx_words() const;             // RX ck1 edges since the RX reset release
    long capture_hazards() const;      // retime, launch and read hazards of rx_deser, all counted
    long retime_hazards() const;       // slicer outputs crossing inside a dclk or dclkb window
    long read_hazards() const;         // entries written or overwritten inside the read window
    double buffer_fill_ps() const;     // dclk edge of the last entry read to its read instant
    double fixed_phase_ps() const;     // f0 after the TX ck0, mean over codes

    // Analog hooks for logic cases
    void set_slicer_offset(int slicer, double offset_mv); // in place of the measured offset
    void reseed(std::uint64_t seed);                        // noise and jitter draws from here on
    void set_drift(double ps_per_word);
    void set_request_delay(int words);

    // Called after every RX ck1 edge, and after every TX ck1 edge
    std::function<void(const WordRecord &)> on_rx_word;
    std::function<void(const WordRecord &)> on_tx_word;
    // Called after every TX ck2 rise, with the byte serial_data took on it
    std::function<void(const SentByte &)> on_tx_byte;

private:
    struct State;
    std::unique_ptr<State> state_;
};

} // namespace model
