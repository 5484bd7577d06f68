#include "link.hpp"

#include "Vrx_logic.h"
#include "Vrx_logic___024root.h"
#include "Vtx_logic.h"
#include "verilated.h"

#include <cmath>
#include <deque>
#include <limits>
#include <random>

namespace model {

namespace {

// Neighbour streams as the lane's bench sources, from all ones
Bits prbs_period(int order, int tap)
{
    const std::uint32_t mask = (1u << order) - 1u;
    std::uint32_t state = mask;
    Bits bits;
    for (std::uint32_t index = 0; index < mask; ++index) {
        const std::uint32_t feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1u;
        state = ((state << 1) | feedback) & mask;
        bits.push_back(static_cast<std::uint8_t>(feedback));
    }
    return bits;
}

} // namespace

struct RegisterAccess {
    bool write = false;
    int address = 0;
    std::uint16_t data = 0;
};

struct Link::State {
    Link *owner = nullptr;
    VerilatedContext context;
    std::unique_ptr<Vtx_logic> tx;
    std::unique_ptr<Vrx_logic> rx;

    ZcalTable zcal;
    const Tables *tables = nullptr;
    LinkOptions options;
    std::unique_ptr<Channel> channel;
    Bits neighbour1 = prbs_period(9, 5);
    Bits neighbour2 = prbs_period(11, 9);

    // CLOCKS
    long tx_index = 0;
    long rx_index = 0;
    bool rx_started = false;
    double rx_origin = 0.0;
    long rx_first_cycle = 0; // fixed 4 GHz cycle of the first RX edge
    double fixed = 0.0;

    // TX SIDE
    bool zcal_clock = false;
    int zcal_decision = 0;
    std::deque<bool> request_line;
    double drift_owed = 0.0;
    RegisterAccess tx_access;
    Bits line;

    // RX SIDE
    Codes codes;
    bool amp_cal = false;
    Codes pending; // logic outputs on their way to the analog lines
    bool pending_amp_cal = false;
    double pending_time = std::numeric_limits<double>::infinity();
    std::uint16_t launched = 0; // rx_deser q from the last ck2 edge
    long capture_index = 0;     // f(90p) edges from capture_first_cycle on
    long capture_first_cycle = 0;

    // RX_DESER ELASTIC STAGE
    // Slicers 0..3 data, 4..7 edges; each decision kept with the crossing of its output
    struct Decision {
        double clock = 0.0;
        double crossing = 0.0;
        bool value = false;
        bool changed = false;
    };
    struct SlicerTrack {
        double last_clock = -std::numeric_limits<double>::infinity();
        bool value = false;
        std::deque<Decision> history;
    };
    struct Entry {
        std::array<std::uint8_t, 2> word{};     // data, edges: bit 0 is r3, then r0, r1, r2
        std::array<std::uint8_t, 2> previous{};
        double written = -std::numeric_limits<double>::infinity(); // dclk edge of the write
        double previous_written = -std::numeric_limits<double>::infinity();
    };
    std::array<SlicerTrack, slicer_count> slicers;
    double last_dclk = -std::numeric_limits<double>::infinity();
    double last_dclkb = -std::numeric_limits<double>::infinity();
    std::array<std::uint8_t, 2> h0{}, h3{}, held{}; // held: {r3, r0, r1, r2} after the last dclk edge
    std::array<bool, 4> start{};                   // start0..start3
    std::array<bool, 4> start_before{};
    std::array<double, 4> start_changed{};
    bool launch = false;
    bool write_run = false;
    int write_pointer = 0;
    std::array<Entry, 3> entries{};
    std::array<std::uint8_t, 2> ra{}, rb{}, rb_prev{};
    int read_pointer = 0;
    int read_count = 0;
    double fill = std::numeric_limits<double>::quiet_NaN();
    long retime_hazards = 0;
    long launch_hazards = 0;
    long read_hazards = 0;

    long rx_words = 0;
    RegisterAccess rx_access;

    std::mt19937_64 random;
    std::normal_distribution<double> normal{0.0, 1.0};

    double tx_time() const { return fixed_period_ps * static_cast<double>(tx_index); }
    double rx_time() const
    {
        return rx_started ? rx_origin + fixed_period_ps * static_cast<double>(rx_index)
                          : std::numeric_limits<double>::infinity();
    }
    double fixed_edge_time() const
    {
        return rx_started ? fixed + fixed_period_ps * static_cast<double>(capture_first_cycle) +
                                unit_interval_ps * static_cast<double>(capture_index)
                          : std::numeric_limits<double>::infinity();
    }
    // The next edge of a clock at phase (mod 250 ps), at least half a cycle after its last
    static double next_edge(double phase, double last)
    {
        return phase + fixed_period_ps * std::ceil((last + 0.5 * fixed_period_ps - phase) / fixed_period_ps);
    }
    double dclk_time() const
    {
        return rx_started ? next_edge(tables->phases.data[codes.data_code][0], last_dclk)
                          : std::numeric_limits<double>::infinity();
    }
    double dclkb_time() const
    {
        return rx_started ? next_edge(tables->phases.data[codes.data_code][2], last_dclkb)
                          : std::numeric_limits<double>::infinity();
    }
    double capture_time() const { return std::min({fixed_edge_time(), dclk_time(), dclkb_time()}); }
    double now() const { return std::min({tx_time(), rx_time(), capture_time()}); }

    // Next edge in time order; the TX first on a tie, so its bits are on the line
    void step()
    {
        const double tx = tx_time();
        const double capture = capture_time();
        const double rx = rx_time();
        if (tx <= capture && tx <= rx)
            tx_edge();
        else if (capture <= rx)
            capture_edge();
        else
            rx_edge();
    }

    void tx_edge();
    void rx_edge();
    void capture_edge();
    void start_rx(double clock_run_ps);
    bool decide(int slicer, double clock_edge);
    void advance_slicer(int slicer, double until);
    bool retime(int slicer, double time);
    bool tap_at(int phase, double time);
    std::array<std::uint8_t, 2> read_entry(int pointer, double time, bool running);
    void dclk_edge(double time);
    void dclkb_edge(double time);
    void fixed_edge(double time, int quarter);
};

// TX EDGES
// Edges every 250 ps: ck2 rises on even edges, ck1 with every second ck2.
void Link::State::tx_edge()
{
    const long index = tx_index++;
    const double time = fixed_period_ps * static_cast<double>(index);
    const bool ck2 = index % 2 == 0;
    const bool ck1 = index % 4 < 2;
    const bool ck1_rise = index % 4 == 0;

    tx->reset = index < 4L * options.tx_reset_words;
    tx->pattern_request = !request_line.empty() && request_line.front();
    tx->zcal_dec = zcal_decision;
    if (ck1_rise) {
        tx->register_write = tx_access.write;
        tx->register_address = tx_access.address;
        tx->register_write_data = tx_access.data;
    }
    // tx_ser2 samples just before the ck2 rise, so it takes the byte registered on the rise before
    const std::uint8_t sampled = tx->serial_data;
    tx->ck1 = ck1;
    tx->ck2 = ck2;
    tx->eval();

    // Sampled byte: slot k of the ck0 cycle the pipeline reaches
    if (ck2 && channel) {
        const double launch = time + tables->pulse.tx_pipeline_ps;
        const long first_bit = std::lround(launch / unit_interval_ps);
        const auto send = [&](bool data) {
            const long bit = channel->bits();
            channel->add_bit(data, neighbour1[bit % neighbour1.size()], neighbour2[bit % neighbour2.size()]);
            line.push_back(data);
        };
        while (channel->bits() < first_bit)
            send(false);
        for (int slot = 0; slot < 8; ++slot)
            send((sampled >> slot) & 1u);
    }
    if (ck2 && owner->on_tx_byte)
        owner->on_tx_byte({time, static_cast<std::uint8_t>(tx->serial_data)});

    if (!ck1_rise)
        return;
    tx_access.write = false;
    if (owner->on_tx_word)
        owner->on_tx_word({time, static_cast<std::uint16_t>(tx->word_sent), true});

    // Replica slicer decides on the rising edge of zcal_ck, at DC
    const bool zcal_ck = tx->zcal_ck;
    if (zcal_ck && !zcal_clock)
        zcal_decision = zcal.decision[tx->zcal_leg][tx->zcal_zp][tx->zcal_zn];
    zcal_clock = zcal_ck;

    if (tx->clock_run && !rx_started && tables)
        start_rx(time);

    // Controller carries the request to the TX
    request_line.push_back(rx && rx_started && rx->pattern_request);
    while (static_cast<int>(request_line.size()) > std::max(1, options.request_delay_words))
        request_line.pop_front();

    // Drift in whole grid steps
    if (channel && options.drift_ps_per_word != 0.0) {
        drift_owed += options.drift_ps_per_word;
        const double steps = std::trunc(drift_owed / grid_ps);
        if (steps != 0.0) {
            channel->add_offset(steps * grid_ps);
            drift_owed -= steps * grid_ps;
        }
    }
}

// RX START
// clock_run takes the data's path: registered on a ck1 rise, sampled on the next ck2 rise, then
// the pulse table's TX pipeline and slot delay to the RX pads. The divider's release comes on the
// 2nd rise there and div2 starts 3 rises later, as the phase table's run checks, so its first f0
// follows the 5th rise; rx_deser's ck2 and ck1 then rise together deser_clock_ps after f0.
constexpr int release_to_start_rises = 4; // 2nd rise, then 3 more

void Link::State::start_rx(double clock_run_ps)
{
    const double sampled = clock_run_ps + ck2_period_ps;
    const double first_rise = sampled + tables->pulse.tx_pipeline_ps + tables->pulse.slot_delay_ps;
    const double earliest = first_rise + forwarded_period_ps * (release_to_start_rises + options.release_edge);
    rx_first_cycle = static_cast<long>(std::ceil((earliest - fixed) / fixed_period_ps));
    rx_origin = fixed + options.deser_clock_ps + fixed_period_ps * static_cast<double>(rx_first_cycle);
    capture_first_cycle = static_cast<long>(std::ceil((sampled - fixed) / fixed_period_ps));
    rx_started = true;

    // dclk, dclkb and the slicer clocks run from the first fixed cycle after the sampling rise
    const double first = fixed + fixed_period_ps * static_cast<double>(capture_first_cycle - 1);
    last_dclk = first;
    last_dclkb = first;
    for (SlicerTrack &track : slicers)
        track.last_clock = first;
}

// RX_DESER ELASTIC STAGE
// doc/notes/rx_deser-elastic.md, bit by bit. Every slicer decides on each
// of its clock edges; its output crosses slicer_q_rise_ps or _fall_ps later.
bool Link::State::decide(int slicer, double clock_edge)
{
    const Slicer &table = tables->slicer;
    const double instant = clock_edge + table.decision_ps + options.jitter_ps * normal(random);
    if (!amp_cal && instant - tables->amplifier.delay_ps >= channel->final_until_ps())
        throw Error("the data has drifted earlier than the TX pipeline can supply; start with a larger data_delay_ps");
    double level = amp_cal ? tables->amplifier.transfer(0.0) : channel->output_mv(instant);
    level += options.noise_mv * normal(random);
    const double threshold = table.shift_mv[codes.trim[slicer]] + options.slicer_offset_mv[slicer];
    return level > threshold;
}

// Decisions of one slicer up to a time, on its clock at the codes of now
void Link::State::advance_slicer(int slicer, double until)
{
    SlicerTrack &track = slicers[slicer];
    const Deserialiser &deser = tables->deserialiser;
    for (;;) {
        const int k = slicer % 4;
        const double phase = slicer < 4 ? tables->phases.data[codes.data_code][k] : tables->phases.edge[codes.edge_code][k];
        const double clock = next_edge(phase, track.last_clock);
        if (clock > until)
            break;
        track.last_clock = clock;
        channel->advance();
        Decision decision;
        decision.clock = clock;
        decision.value = decide(slicer, clock);
        decision.changed = decision.value != track.value;
        decision.crossing = clock + (decision.value ? deser.slicer_q_rise_ps : deser.slicer_q_fall_ps);
        track.value = decision.value;
        track.history.push_back(decision);
        while (track.history.size() > 4)
            track.history.pop_front();
    }
}

// A retiming flop takes the newest output that crossed setup before its edge;
// a crossing inside setup and hold is a hazard, and the flop keeps the older level.
bool Link::State::retime(int slicer, double time)
{
    const Deserialiser &deser = tables->deserialiser;
    advance_slicer(slicer, time + std::max(0.0, deser.retime_hold_ps));
    const SlicerTrack &track = slicers[slicer];
    if (track.history.empty())
        return track.value;
    const Decision &oldest = track.history.front();
    bool value = oldest.changed ? !oldest.value : oldest.value;
    for (const Decision &decision : track.history) {
        if (decision.crossing <= time - deser.retime_setup_ps)
            value = decision.value;
        else if (decision.changed && decision.crossing < time + deser.retime_hold_ps)
            ++retime_hazards;
    }
    return value;
}

// tap[P] is startP tap_delay_ps after its f(90P) edge; the launch flop needs it launch_setup_ps early
bool Link::State::tap_at(int phase, double time)
{
    const Deserialiser &deser = tables->deserialiser;
    const double changed = start_changed[phase] + deser.tap_delay_ps;
    if (start[phase] != start_before[phase] && changed > time - deser.launch_setup_ps && changed < time)
        ++launch_hazards;
    return changed <= time - deser.launch_setup_ps ? start[phase] : start_before[phase];
}

// An entry read at a time: written read_setup_ps before it, and not overwritten within read_hold_ps
std::array<std::uint8_t, 2> Link::State::read_entry(int pointer, double time, bool running)
{
    const Deserialiser &deser = tables->deserialiser;
    const Entry &entry = entries[pointer];
    const double arrived = entry.written + deser.write_delay_ps;
    if (running && arrived > time - deser.read_setup_ps && arrived < time + deser.read_hold_ps)
        ++read_hazards;
    const bool taken = arrived <= time - deser.read_setup_ps;
    if (running)
        fill = time - (taken ? entry.written : entry.previous_written);
    return taken ? entry.word : entry.previous;
}

void Link::State::dclkb_edge(double time)
{
    last_dclkb = time;
    for (int group = 0; group < 2; ++group) {
        h0[group] = retime(4 * group + 0, time);
        h3[group] = retime(4 * group + 3, time);
    }
}

void Link::State::dclk_edge(double time)
{
    last_dclk = time;
    if (write_run) {
        Entry &entry = entries[write_pointer];
        entry.previous = entry.word;
        entry.previous_written = entry.written;
        entry.word = held;
        entry.written = time;
        write_pointer = (write_pointer + 1) % 3;
    } else {
        write_pointer = 0;
    }
    write_run = launch;
    launch = tap_at(codes.deser_wphase, time);
    for (int group = 0; group < 2; ++group) {
        const bool r1 = retime(4 * group + 1, time);
        const bool r2 = retime(4 * group + 2, time);
        held[group] = static_cast<std::uint8_t>(h3[group] | h0[group] << 1 | r1 << 2 | r2 << 3);
    }
}

// f0, f90, f180, f270: the start chain, ra on f0 and rb on f180
void Link::State::fixed_edge(double time, int quarter)
{
    const auto set_start = [&](int phase, bool value) {
        if (value != start[phase]) {
            start_before[phase] = start[phase];
            start[phase] = value;
            start_changed[phase] = time;
        } else {
            start_before[phase] = value;
        }
    };
    const bool early = codes.deser_wphase < 2;
    const int first_read = tables->deserialiser.read_start_cycles;
    switch (quarter) {
    case 0:
        set_start(0, codes.deser_wstart);
        if (early)
            ra = read_entry(read_pointer, time, start[2] && read_count + 1 >= first_read);
        break;
    case 1:
        set_start(1, start[0]);
        break;
    case 2: {
        read_count = start[2] ? std::min(read_count + 1, 1000) : 0;
        const bool running = read_count >= first_read;
        rb_prev = rb;
        rb = early ? ra : read_entry(read_pointer, time, running);
        read_pointer = running ? (read_pointer + 1) % 3 : 0;
        set_start(2, start[1]);
        break;
    }
    default:
        set_start(3, start[2]);
        break;
    }
}

// Fixed quarter edges, dclk and dclkb in time order, each with the codes and lines of that moment
void Link::State::capture_edge()
{
    const double fixed_time = fixed_edge_time();
    const double dclk = dclk_time();
    const double dclkb = dclkb_time();
    const double time = std::min({fixed_time, dclk, dclkb});
    if (time >= pending_time) {
        codes = pending;
        amp_cal = pending_amp_cal;
        pending_time = std::numeric_limits<double>::infinity();
    }
    channel->advance();
    if (time == fixed_time) {
        const long index = capture_index++;
        fixed_edge(time, static_cast<int>(index % 4));
    } else if (time == dclkb) {
        dclkb_edge(time);
    } else {
        dclk_edge(time);
    }
}

// RX EDGES
void Link::State::rx_edge()
{
    const long index = rx_index++;
    const bool ck2 = index % 2 == 0;
    const bool ck1 = index % 4 < 2;
    const bool ck1_rise = index % 4 == 0;
    const bool in_reset = index < 4L * options.rx_reset_words;

    // q0..q3 rb_prev data, q4..q7 rb data, q8..q11 rb_prev edges, q12..q15 rb edges
    std::uint16_t fresh = 0;
    if (ck2)
        fresh = static_cast<std::uint16_t>(rb_prev[0] | rb[0] << 4 | rb_prev[1] << 8 | rb[1] << 12);

    rx->deser_q = launched;
    rx->reset = in_reset;
    if (ck1_rise) {
        rx->register_write = rx_access.write;
        rx->register_address = rx_access.address;
        rx->register_write_data = rx_access.data;
    }
    rx->ck1 = ck1;
    rx->ck2 = ck2;
    rx->eval();

    // The lines settle select_delay_ps after the edge
    if (ck2) {
        launched = fresh;
        pending.data_code = rx->data_code;
        pending.edge_code = rx->edge_code;
        pending.deser_wphase = rx->deser_wphase;
        pending.deser_wstart = rx->deser_wstart;
        const int trims[slicer_count] = {rx->trim0, rx->trim1, rx->trim2, rx->trim3,
                                         rx->trim4, rx->trim5, rx->trim6, rx->trim7};
        for (int slicer = 0; slicer < slicer_count; ++slicer)
            pending.trim[slicer] = trims[slicer];
        pending_amp_cal = rx->amp_cal;
        pending_time = rx_origin + fixed_period_ps * static_cast<double>(index) + options.select_delay_ps;
    }
    if (ck1_rise) {
        rx_access.write = false;
        if (!in_reset) {
            ++rx_words;
            if (owner->on_rx_word)
                owner->on_rx_word({rx_origin + fixed_period_ps * static_cast<double>(index),
                                   static_cast<std::uint16_t>(rx->word_received), static_cast<bool>(rx->word_valid)});
        }
    }
}

// LINK
Link::Link(const ZcalTable &zcal, const Tables *tables, const LinkOptions &options)
    : state_(std::make_unique<State>())
{
    State &state = *state_;
    state.owner = this;
    if (options.release_edge < 0 || options.release_edge > 7)
        throw Error("release edge must lie in 0..7");
    if (options.jitter_ps < 0 || options.noise_mv < 0)
        throw Error("jitter and noise must not be negative");
    if (options.select_delay_ps < 0 || options.select_delay_ps > 400)
        throw Error("select delay must lie in 0..400 ps");
    state.zcal = zcal;
    state.tables = tables;
    state.options = options;
    state.random.seed(options.seed);
    state.tx = std::make_unique<Vtx_logic>(&state.context, "tx_logic");
    state.rx = std::make_unique<Vrx_logic>(&state.context, "rx_logic");

    // TX and RX in reset, the RX clocks stopped
    state.tx->reset = 1;
    state.tx->ck1 = 0;
    state.tx->ck2 = 0;
    state.tx->zcal_dec = 0;
    state.tx->pattern_request = 0;
    state.tx->idle = 0;
    state.tx->user_word = 0;
    state.tx->register_write = 0;
    state.tx->register_address = 0;
    state.tx->register_write_data = 0;
    state.tx->eval();
    state.rx->reset = 1;
    state.rx->ck1 = 0;
    state.rx->ck2 = 0;
    state.rx->deser_q = 0;
    state.rx->idle = 0;
    state.rx->register_write = 0;
    state.rx->register_address = 0;
    state.rx->register_write_data = 0;
    state.rx->eval();

    if (tables) {
        state.channel = std::make_unique<Channel>(tables->pulse, tables->amplifier);
        if (options.data_delay_ps < 0)
            throw Error("data_delay_ps must not be negative");
        state.channel->add_offset(options.data_delay_ps);
        state.fixed = tables->phases.fixed_mean;

        // Each slicer's measured offset, then any extra one of the options
        const std::array<double, slicer_count> measured = slicer_offsets_mv(*tables);
        for (int slicer = 0; slicer < slicer_count; ++slicer)
            state.options.slicer_offset_mv[slicer] += measured[slicer];
    }
}

Link::~Link() = default;

bool Link::run_until(const std::function<bool()> &done, double most_ps)
{
    State &state = *state_;
    const double stop = state.now() + most_ps;
    while (state.now() < stop) {
        state.step();
        if (done())
            return true;
    }
    return false;
}

void Link::run_for(double duration_ps)
{
    run_until([] { return false; }, duration_ps);
}

double Link::now_ps() const { return state_->now(); }

// TX
bool Link::clock_running() const { return state_->tx->clock_run; }
int Link::zp() const { return state_->tx->zp; }
int Link::zn() const { return state_->tx->zn; }
bool Link::tx_reset_done() const { return state_->tx_index > 4L * state_->options.tx_reset_words; }

std::uint16_t Link::read_tx_register(int address)
{
    State &state = *state_;
    state.tx_access = {false, address, 0};
    const long edge = state.tx_index;
    run_until([&] { return state.tx_index > edge && (state.tx_index - 1) % 4 == 0; }, 2000.0);
    return state.tx->register_read_data;
}

void Link::write_tx_register(int address, std::uint16_t data)
{
    State &state = *state_;
    state.tx_access = {true, address, data};
    const long edge = state.tx_index;
    run_until([&] { return state.tx_index > edge && (state.tx_index - 1) % 4 == 0; }, 2000.0);
}

void Link::set_user_word(std::uint16_t word) { state_->tx->user_word = word; }
const Bits &Link::line() const { return state_->line; }

// RX
bool Link::rx_running() const { return state_->rx_started; }
bool Link::rx_reset_done() const { return state_->rx_started && state_->rx_index > 4L * state_->options.rx_reset_words; }
bool Link::training_done() const { return state_->rx->training_done; }
bool Link::training_error() const { return state_->rx->training_error; }
bool Link::word_valid() const { return state_->rx->word_valid; }
bool Link::pattern_request() const { return state_->rx->pattern_request; }

// Verilator keeps these as members of the root; a renamed signal fails the build, not the trace
int Link::training_state() const { return state_->rx->rootp->rx_logic__DOT__state; }
int Link::word_errors() const { return state_->rx->rootp->rx_logic__DOT__word_errors; }

Codes Link::codes() const
{
    Codes codes = state_->codes;
    codes.zp = state_->tx->zp;
    codes.zn = state_->tx->zn;
    return codes;
}

std::uint16_t Link::read_rx_register(int address)
{
    State &state = *state_;
    if (!state.rx_started)
        throw Error("RX registers need the RX clocks, which have not started");
    state.rx_access = {false, address, 0};
    const long edge = state.rx_index;
    run_until([&] { return state.rx_index > edge && (state.rx_index - 1) % 4 == 0; }, 2000.0);
    return state.rx->register_read_data;
}

void Link::write_rx_register(int address, std::uint16_t data)
{
    State &state = *state_;
    if (!state.rx_started)
        throw Error("RX registers need the RX clocks, which have not started");
    state.rx_access = {true, address, data};
    const long edge = state.rx_index;
    run_until([&] { return state.rx_index > edge && (state.rx_index - 1) % 4 == 0; }, 2000.0);
}

long Link::rx_words() const { return state_->rx_words; }
long Link::capture_hazards() const
{
    return state_->retime_hazards + state_->launch_hazards + state_->read_hazards;
}
long Link::retime_hazards() const { return state_->retime_hazards; }
long Link::read_hazards() const { return state_->read_hazards; }
double Link::buffer_fill_ps() const { return state_->fill; }
double Link::fixed_phase_ps() const { return state_->fixed; }

void Link::set_slicer_offset(int slicer, double offset_mv)
{
    if (slicer < 0 || slicer >= slicer_count)
        throw Error("no slicer " + std::to_string(slicer));
    state_->options.slicer_offset_mv[slicer] = offset_mv;
}

void Link::reseed(std::uint64_t seed)
{
    state_->random.seed(seed);
    state_->normal.reset();
}

void Link::set_drift(double ps_per_word) { state_->options.drift_ps_per_word = ps_per_word; }
void Link::set_request_delay(int words) { state_->options.request_delay_words = words; }

} // namespace model
