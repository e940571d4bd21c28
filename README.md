# Swavelo

Swavelo is a 4.0 GHz integer-N clock synthesizer macro on SKY130 at 1.8 V, built to clock a high-speed data converter. A 125 MHz reference drives a tristate phase-frequency detector and two current-steering charge pumps. The pumps feed a dual-path active loop filter (Kan thesis, section 3.3), in which the main pump integrates on a MIM capacitor, an auxiliary pump of five slices drives a resistor, and a two-stage op-amp adds the two paths onto the varactor. A complementary LC oscillator with a 4-bit capacitor bank covers the range, an SCL divide-by-2 and four TSPC stages close the loop at /32, and an output buffer selects 4.0, 2.0 or 1.0 GHz into 100 fF. Every analog block is a hand-written SPICE subcircuit on the SKY130 PDK.

```
ref_in -> refbuf -> PFD --up/dn--> cp x1 (main) --> integrator (C2) ------+
            |        ^   \-------> cp x5 (aux) ---> R1 || C1 -------------+-> op-amp adder -> R4 C4 -> vctrl
            |        |                                                                                 |
            |        +-- tap32 <- TSPC x4 <- SCL /2 <- oscillator (coil, varactor, bank[3:0]) <--------+
            |              |       1.0 GHz   2.0 GHz          4.0 GHz
            |              +-> TSPC = tap64 (band search)         \--> outbuf (CML, CML-to-CMOS, mux) -> clk_out
            +-> ref_clk (logic clock and cfg_clk, never stopped by pd)
```

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at the three corners and judges each figure against the locked limits. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. |
| ngspice 45 | every bench, with the SKY130 models under `$PDK_ROOT` |
| Python 3 | measurement scripts and benches (numpy), plots (matplotlib), tests (pytest), in a virtual environment that the Makefile builds |

## Commands

| Command | What it does |
|---|---|
| `make lock` | the transistor lock run at the typical corner (`signoff sim signoff/swavelo.toml loop --corner tt`), then doc/plots/lock_transient.png from its phase errors |
| `make check` | pytest, then `signoff run` on each configuration in signoff/, then prints signoff/pending. This is the test command that CI runs. |
| `make test` | pytest alone |

Both `make lock` and `make check` set up the Python environment on a fresh machine. `.ci/run` installs the system packages, then runs `make check`.

## Layout

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit per file: the leaf blocks, and the parents loop_filter, oscillator, divider and swavelo_analog |
| benches/ | the figure benches (vco, div, pump, spur, loop), one bench per block in benches/blocks/, and the behavioural scaffold in benches/scaffold/ |
| measure/ | measurement scripts for frequency, phase error and settling, tested in tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table, a note per block in doc/notes/, plots in doc/plots/ |
