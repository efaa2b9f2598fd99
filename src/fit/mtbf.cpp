#include "fit/mtbf.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "fit/metastability.hpp"

namespace settle::fit {

namespace {

void require_positive(double value, const std::string& what)
{
    if (!std::isfinite(value) || !(value > 0))
        throw Error(what + " must be finite and positive, not " + std::to_string(value));
}

}

double high_time(const Clocking& clocking)
{
    require_positive(clocking.clock, "the clock rate");
    require_positive(clocking.data, "the data rate");
    if (!std::isfinite(clocking.duty) || !(clocking.duty > 0 && clocking.duty < 1))
        throw Error("the duty cycle must lie between 0 and 100%, not " + std::to_string(100 * clocking.duty) + "%");
    return clocking.duty / clocking.clock;
}

double stage_exponent(double resolution, double high, double tau_master, double tau_slave)
{
    require_positive(tau_master, "the master loop's tau");
    require_positive(tau_slave, "the slave loop's tau");
    if (!std::isfinite(resolution) || resolution < 0)
        throw Error("a resolution time of " + std::to_string(resolution) + " s");
    if (!std::isfinite(high) || high < 0)
        throw Error("a clock high time of " + std::to_string(high) + " s");
    return std::min(resolution, high) / tau_master + std::max(resolution - high, 0.0) / tau_slave;
}

double mtbf(double resolution, int stages, const Clocking& clocking, double tau_master, double tau_slave, double t0)
{
    require_positive(t0, "T0");
    if (stages < 1)
        throw Error("a synchroniser of " + std::to_string(stages) + " stages");
    double exponent = stages * stage_exponent(resolution, high_time(clocking), tau_master, tau_slave);
    return std::exp(exponent) / (t0 * clocking.clock * clocking.data);
}

}
