Stress windows timed from the HOLD releases
===========================================

The `stress` testbench runs one EN sequence with the LO running and
prints, for each window, the largest voltage between any two terminals of
a core, load, buffer or bias device. EN rises at 60 ns, falls as HOLD
first crosses mid-supply, rises again 150 ns later and, after the macro
has woken, falls from the active state and pulses for 40 ns. The HOLD
releases move by corner, so every edge after the first rise is timed from
one of them.

## 1. Sequence

Three testbench-only timers latch the events. The first starts at the
first HOLD release and times the EN fall and the re-rise 150 ns later. The
second latches HOLD back above mid-supply while EN is low, and the third
starts at the HOLD release that follows the re-rise. EN falls 400 ns after
that second release and the 40 ns pulse starts 60 ns after the fall. Every
edge takes 100 ps, and the run is 1400 ns at a 40 ps step.

From the second release the mixer takes up to 220 ns to bring the IF
common mode within 1 mV of its final value and 241 ns to bring VBLO within
1 mV, at ss_cold (a copy of the testbench that holds EN high for 900 ns
after the release, averaged over 2.04 ns). The active window, 300 to
400 ns after the release, therefore starts about 60 ns after the slowest
corner has settled, and a wake-up up to 100 ns faster only moves the
windows earlier.

The windows are listed in the following table. t1 is the first HOLD
release, t2 the second and tf = t2 + 400 ns the last EN fall.

| Window | Start | Stop | Stimulus |
|--------|-------|------|----------|
| pd | 20 ns | 60 ns | power-down from the operating point |
| rise | 60 ns | 85 ns | EN rise after a long power-down |
| holdfall | 85 ns | t1 + 100 ns | wake-up and the EN fall at the first release |
| rerise | t1 + 100 ns | tf - 100 ns | EN rise 150 ns after that fall, the second release and the wake-up |
| active | tf - 100 ns | tf | EN high and settled |
| fall | tf | tf + 60 ns | EN fall from the settled state |
| pulse | tf + 60 ns | tf + 300 ns | 40 ns EN pulse, then 200 ns of power-down |

The deck measures t1, the re-rise, t2 and tf from the timers, writes the
bounds into `stress_windows.txt` in its run folder, and `tools/stress.py`
reads them with `--windows` and the list of names that the file must
hold. The tool fails on a missing file, a missing or repeated window, a
line that is not a name and two times, and a window that reaches outside
the waveforms. The deck exits with a message and writes no waveforms if
HOLD is not released after the first rise, is released before 90 ns, does
not return above mid-supply while EN is low or is not released again
after the re-rise, and if the second release comes after 700 ns, which
would push the pulse window past the end of the run. It prints the second
release (`t_rel2_ns`) and the IF common mode averaged over the active
window (`ifcm_active_mv`).

## 2. Results

Each figure is from `signoff sim` of stress on the circuit of commit
7e274eb, before and after the change of the testbench. Before it, the
windows were fixed at 85, 340, 600, 700 and 760 ns. The releases and the
IF common mode before the change were read from the written waveforms
(HOLD against mid-supply, and the mean of IFP and IFN over 600 to 700 ns).

The releases and the IF common mode in the active window are listed in the
following table.

| Corner | First release (ns) | Second release (ns) | IF common mode, active, before (mV) | After (mV) |
|--------|-------------------:|--------------------:|------------------------------------:|-----------:|
| tt | 156.3 | 402.5 | 494.7 | 494.8 |
| ss_cold | 255.3 | 600.4 | 24.9 | 426.5 |
| ff_cold | 139.6 | 369.1 | 550.6 | 550.6 |
| ff_hot | 117.3 | 324.6 | 577.9 | 577.9 |
| sf_cold | 242.4 | 574.6 | 0.0 | 517.2 |

At ss_cold and at the sf crossing at -40 C the old active window began at
the second release, so it read a mixer with OP and ON still near VSS and
the IF pins clamped, and the old EN fall at 700 ns was a fall during
wake-up. The old holdfall window at ff_hot (85 to 340 ns) held the re-rise
and the second release as well.

The stress figures per window are listed in the following table, in mV
before and after the change.

| Window | tt | ss_cold | ff_cold | ff_hot | sf_cold |
|--------|----|---------|---------|--------|---------|
| pd | 1800.5, 1800.5 | 1620.5, 1620.5 | 1980.5, 1980.5 | 1980.3, 1980.3 | 1620.5, 1620.5 |
| rise | 1804.1, 1804.1 | 1623.5, 1623.5 | 1985.0, 1985.0 | 1984.8, 1984.8 | 1623.6, 1623.6 |
| holdfall | 1815.0, 1815.0 | 1720.1, 1720.1 | 1986.1, 1986.1 | 1987.7, 1985.5 | 1719.8, 1719.8 |
| rerise | 1807.2, 1807.2 | 1624.7, 1631.2 | 1985.6, 1985.6 | 1981.3, 1987.7 | 1631.7, 1631.7 |
| active | 1800.4, 1800.4 | 1631.2, 1620.2 | 1980.4, 1980.4 | 1980.6, 1980.6 | 1621.0, 1620.3 |
| fall | 1806.4, 1806.4 | 1700.7, 1700.7 | 1985.5, 1984.8 | 1983.6, 1983.8 | 1698.4, 1698.0 |
| pulse | 1804.6, 1804.7 | 1632.0, 1632.0 | 1984.9, 1985.1 | 1984.7, 1984.7 | 1629.7, 1629.7 |
| all | 1815.0, 1815.0 | 1720.1, 1720.1 | 1986.1, 1986.1 | 1987.7, 1987.7 | 1719.8, 1719.8 |

The worst figure stays 1987.7 mV at ff_hot, CMG above VDD against XMC2's
body as OP and ON rise at the second release, which now falls in the
rerise window. The active window at ss_cold reads 1620.2 mV (XMHIP, HOLD
to VDD) where it read 1631.2 mV (XMC7, CMD during the wake-up), and at
sf_cold 1620.3 mV where it read 1621.0 mV. device_stress_powerdown and
device_stress_active stay at 1.98 V and device_stress at 1.99 V.

The same testbench at the other corner and the other crossings puts the
second release between 367.2 ns (ff, 1.62 V, 105 C, low R and C) and
509.0 ns (fs, 1.62 V, -40 C), with ss_hot at 440.6 ns, so ss_cold at
600.4 ns is the latest and 100 ns inside the bound.

## 3. Cost

The run grows from 1000 to 1400 ns. The ngspice analysis time ("Total
analysis time" in each run.log, three runs at a time on a shared machine)
is listed in the following table.

| Corner | Sim time before (ns) | CPU before (s) | Sim time after (ns) | CPU after (s) |
|--------|---------------------:|---------------:|--------------------:|--------------:|
| tt | 1000 | 24.1 | 1400 | 34.5 |
| ss_cold | 1000 | 19.9 | 1400 | 33.1 |
| ff_cold | 1000 | 24.1 | 1400 | 30.4 |
| ff_hot | 1000 | 23.5 | 1400 | 33.6 |
| sf_cold | 1000 | 17.4 | 1400 | 33.4 |

The crossings ran at 29.2 to 37.4 s each. With five corners and seven
crossings the testbench adds about 120 s to CI.
