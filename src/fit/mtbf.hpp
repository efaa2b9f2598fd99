#pragma once

namespace settle::fit {

// a synchroniser's clock and data, rates in hertz and the clock's high time as a share of its period
struct Clocking {
    double clock = 0;
    double duty = 0.5;
    double data = 0;
};

// the high time of the clock, seconds; a rate that is not positive or a duty cycle outside 0 to 1 is an Error
double high_time(const Clocking& clocking);

// the exponent of one stage that allows t_r: the master loop resolves with its tau until the clock falls, then
// the slave loop with its own, ln MTBF = min(t_r, t_h) / tau_master + max(t_r - t_h, 0) / tau_slave
double stage_exponent(double resolution, double high, double tau_master, double tau_slave);

// MTBF of stages in a row, each allowing resolution seconds, exp(stages times the stage exponent) / (T0 f_clock
// f_data); a T0 or tau that is not positive, a negative t_r or fewer than one stage is an Error
double mtbf(double resolution, int stages, const Clocking& clocking, double tau_master, double tau_slave, double t0);

}
