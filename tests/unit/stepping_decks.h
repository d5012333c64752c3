#pragma once

#include <string>

namespace opgate::test {

// 3 V over 1k and 2k: out sits at 2 V and 1 mA flows out of the source's + terminal
inline const std::string divider =
    "* resistor divider\n"
    "v1 in 0 dc 3\n"
    "r1 in out 1k\n"
    "r2 out 0 2k\n"
    ".save v(out) i(v1)\n"
    ".control\n"
    "op\n"
    ".endc\n"
    ".end\n";

// Two diodes from a cold start: noopiter sends each op straight to dynamic gmin stepping,
// which completes in ngspice 45. Plain Newton gives v(a) = 1.376830 V at 5 V and 1.360445 V at 4 V.
inline std::string two_diodes(bool cold_start, const std::string& analyses = "op\nalter v1 dc=4\nop\n") {
  return std::string("* two diodes\n") + (cold_start ? ".option noopiter\n" : "") +
         "v1 in 0 dc 5\n"
         "r1 in a 1k\n"
         "d1 a b dmod\n"
         "d2 b 0 dmod\n"
         ".model dmod d is=1e-14\n"
         ".save v(a)\n"
         ".control\n" +
         analyses +
         ".endc\n"
         ".end\n";
}

// The same diodes swept from 4 V to 5 V with noopiter, which in ngspice 45 sends each point of
// the sweep to dynamic gmin stepping, not only the first.
inline const std::string two_diodes_sweep = two_diodes(true, "dc v1 4 5 1\n");

// A current that leaves node a through a cusp at 1 V, where Newton diverges. In ngspice 45
// dynamic and true gmin stepping fail, then source stepping, and the transient op "finishes
// successfully" at v(a) = 1.000008 V.
const std::string cusp =
    "* cusp\n"
    "b1 0 a i = 1e-3*(1 - v(a))/(abs(1 - v(a)) + 1e-12)**0.6667\n"
    "c1 a 0 1n\n"
    "r1 a 0 1meg\n"
    ".save v(a)\n"
    ".control\n"
    "op\n"
    ".endc\n"
    ".end\n";

}  // namespace opgate::test
