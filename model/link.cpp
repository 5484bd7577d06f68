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

    // RX SIDE
    Codes codes;
    bool amp_cal = false;
    Codes pending; // logic outputs on their way to the analog lines
    bool pending_amp_cal = false;
    double pending_time = std::numeric_limits<double>::infinity();
    std::uint16_t launched = 0; // rx_deser q from the last ck2 edge
    long capture_index = 0;     // f(90p) edges from capture_first_cycle on
    long capture_first_cycle = 0;
    std::array<std::array<bool, 4>, 4> data_streams{}; // [cycle mod 4][stream]
    std::array<std::array<bool, 4>, 4> edge_streams{};
    long rx_words = 0;
    long hazards = 0;
    RegisterAccess rx_access;

    std::mt19937_64 random;
    std::normal_distribution<double> normal{0.0, 1.0};

    double tx_time() const { return fixed_period_ps * static_cast<double>(tx_index); }
    double rx_time() const
    {
        return rx_started ? rx_origin + fixed_period_ps * static_cast<double>(rx_index)
                          : std::numeric_limits<double>::infinity();
    }
    double capture_time() const
    {
        return rx_started ? fixed + fixed_period_ps * static_cast<double>(capture_first_cycle) +
                                unit_interval_ps * static_cast<double>(capture_index)
                          : std::numeric_limits<double>::infinity();
    }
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
    bool capture(bool edge, int stream, long cycle);
    std::uint16_t deserialise(long cycle);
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
    tx->ck1 = ck1;
    tx->ck2 = ck2;
    tx->eval();

    // Serial byte: slot k of the ck0 cycle the pipeline reaches
    if (ck2 && channel) {
        const double launch = time + tables->pulse.tx_pipeline_ps;
        const long first_bit = std::lround(launch / unit_interval_ps);
        while (channel->bits() < first_bit)
            channel->add_bit(false, neighbour1[channel->bits() % neighbour1.size()],
                             neighbour2[channel->bits() % neighbour2.size()]);
        for (int slot = 0; slot < 8; ++slot) {
            const long bit = channel->bits();
            channel->add_bit((tx->serial_data >> slot) & 1u, neighbour1[bit % neighbour1.size()],
                             neighbour2[bit % neighbour2.size()]);
        }
    }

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
// clock_run's byte reaches the RX pads as the data's does (the pulse table's TX pipeline and
// slot delay). The divider's release comes on the 2nd rise there and div2 starts 3 rises later,
// as the phase table's run checks, so its first f0 follows the 5th rise; rx_deser's ck2 and ck1
// then rise together deser_clock_ps after f0.
constexpr int release_to_start_rises = 4; // 2nd rise, then 3 more

void Link::State::start_rx(double clock_run_ps)
{
    const double first_rise = clock_run_ps + tables->pulse.tx_pipeline_ps + tables->pulse.slot_delay_ps;
    const double earliest = first_rise + 125.0 * (release_to_start_rises + options.release_edge);
    rx_first_cycle = static_cast<long>(std::ceil((earliest - fixed) / fixed_period_ps));
    rx_origin = fixed + options.deser_clock_ps + fixed_period_ps * static_cast<double>(rx_first_cycle);
    capture_first_cycle = static_cast<long>(std::ceil((clock_run_ps - fixed) / fixed_period_ps));
    rx_started = true;
}

// CAPTURE INTO THE FIXED DOMAIN
// Stream p is captured on f(90p) and carries slicer (p - sel) mod 4. The
// capture takes the last slicer decision whose output settled before the
// setup time; a transition inside setup and hold counts as a hazard.
bool Link::State::capture(bool edge, int stream, long cycle)
{
    const Phases &phases = tables->phases;
    const Slicer &slicer = tables->slicer;
    const Deserialiser &deser = tables->deserialiser;
    const int k = (stream - codes.deser_sel + 4) % 4;
    const int index = edge ? 4 + k : k;
    const double clock = edge ? phases.edge[codes.edge_code][k] : phases.data[codes.data_code][k];

    const double capture_time = fixed + fixed_period_ps * static_cast<double>(cycle) + unit_interval_ps * stream;
    const double latest = capture_time - deser.setup_ps - deser.slicer_q_delay_ps;
    const double clock_edge = clock + fixed_period_ps * std::floor((latest - clock) / fixed_period_ps);
    if (clock_edge + fixed_period_ps + deser.slicer_q_delay_ps < capture_time + deser.hold_ps)
        ++hazards;

    // Slicer decision at the clock edge plus its decision instant
    const double instant = clock_edge + slicer.decision_ps + options.jitter_ps * normal(random);
    if (!amp_cal && instant - tables->amplifier.delay_ps >= channel->final_until_ps())
        throw Error("the data has drifted earlier than the TX pipeline can supply; start with a larger data_delay_ps");
    double level = amp_cal ? tables->amplifier.transfer(0.0) : channel->output_mv(instant);
    level += options.noise_mv * normal(random);
    const double threshold = slicer.shift_mv[codes.trim[index]] + options.slicer_offset_mv[index];
    return level > threshold;
}

// Each f(90p) edge captures its data and edge stream with the codes and sel of that moment
void Link::State::capture_edge()
{
    if (capture_time() >= pending_time) {
        codes = pending;
        amp_cal = pending_amp_cal;
        pending_time = std::numeric_limits<double>::infinity();
    }
    const long index = capture_index++;
    const long cycle = capture_first_cycle + index / 4;
    const int stream = static_cast<int>(index % 4);
    channel->advance();
    data_streams[cycle & 3][stream] = capture(false, stream, cycle);
    edge_streams[cycle & 3][stream] = capture(true, stream, cycle);
}

// q launched on the ck2 edge of fixed cycle n + 2: words n - 1 and n, each
// streams 1, 2, 3 of its cycle and stream 0 of the next
std::uint16_t Link::State::deserialise(long cycle)
{
    std::uint16_t q = 0;
    for (int bit = 0; bit < 8; ++bit) {
        const int stream = (bit + 1) % 4;
        const long from = cycle - 1 + (bit + 1) / 4;
        if (data_streams[from & 3][stream])
            q |= static_cast<std::uint16_t>(1u << bit);
        if (edge_streams[from & 3][stream])
            q |= static_cast<std::uint16_t>(1u << (8 + bit));
    }
    return q;
}

// RX EDGES
void Link::State::rx_edge()
{
    const long index = rx_index++;
    const bool ck2 = index % 2 == 0;
    const bool ck1 = index % 4 < 2;
    const bool ck1_rise = index % 4 == 0;
    const bool in_reset = index < 4L * options.rx_reset_words;

    std::uint16_t fresh = 0;
    if (ck2)
        fresh = deserialise(rx_first_cycle + index - 2);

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
        pending.deser_sel = rx->deser_sel;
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
long Link::capture_hazards() const { return state_->hazards; }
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
