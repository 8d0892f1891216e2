# wuxcor

wuxcor tells an integrator of the sky130 SRAM macros what happens when a route runs beside a macro pin. It characterises the hd cells of a launch path and the input stage that each pin reaches in ngspice, measures how much a neighbouring aggressor moves the victim's delay (Miller factors that OpenSTA reads with the SPEF), and how large a glitch the pin tolerates. Every number in a written model comes from the project's own ngspice runs on the kit's transistor netlists and the combined sky130 device models.

## 1. Set-up

Two commands set up and prove a fresh machine, from the repository's root:

```
make demo     # main job: the default cells and the default macro's pin stages at tt, under build/
make check    # the tests: a fresh sample, the tcltest suite and signoff on the written libraries
```

`.ci/run` installs the Debian packages it needs (tcllib, parallel, make, util-linux for flock), checks the tools below and calls `make -k check`. The kit is looked for under `PDK_ROOT` (the folder that holds sky130A), which `bin/wuxcor` and `.ci/run` both take as `/opt/pdk` when it is unset. `make models` rebuilds the committed libraries whole, which CI does not do. CI characterises a fixed sample afresh (inv_1, buf_2, nand2_1, mux2_1, dfxtp_1 and the din0[3] stage, each on the first, a middle and the last index of every table axis, and the din0[3] noise immunity curve held low at four widths, Sections 4 and 7.1) and signoff compares it with the committed sample under `lib/hd/sample/` and `lib/pins/sample/`, which `make models` writes with the same settings. The suite's library tests (Yosys mapping, the mux2_1 states under OpenSTA and the inv_1 driver waveforms) read that fresh sample, and the tests that need a cell outside it or its whole grid (inv_1 and nand3_2 between grid points, clkbuf_8, the whole launch path, and mux2_1 against fresh ngspice runs off the grid) read the committed `lib/hd/tt.lib`. The clean-clone CI of commit 979aeec, pinned to 2 cores, took 28.7 minutes beside 30.2 for the previous part's last commit run at the same time, step by step in `reports/ci_budget.txt`.

### 1.1 One route by hand

The shortest session cuts the pin stages, draws the 600 µm route at 0.21 µm beside din0[3], measures its Miller factors and correlates OpenSTA with the whole path in ngspice. It characterises nothing, so `correlate` reads the committed libraries and fit. From the repository's root:

```
bin/wuxcor bench -macro sky130_sram_1kbyte_1rw1r_32x256_8 -pins 'din0[3] addr0[2] csb0' -corner tt -characterize ''
bin/wuxcor route -length 600 -spacing 0.21 -corner tt
bin/wuxcor delay -length 600 -spacing 0.21 -corner tt
bin/wuxcor correlate -length 600 -spacing 0.21 -corner tt -report build/reports/correlate_L600_S0p21_tt.txt
```

The steps took the times in the table below on a clean clone, unpinned on the machine's 8 cores while other runs held a load of about 7.

| Step | Time (s) | Writes |
|---|---|---|
| `bench` | 9.9 | the stage netlists under `build/stages/tt/` and the launch path under `build/bench/tt/`, no Liberty (timed before the pins shared cells, when it wrote one netlist per pin) |
| `route` | 1.4 | `victim.spef`, `aggressor.spef` and `route.sp` under `build/routes/tt/L600_S0.21/` |
| `delay` | 24.5 | run folders under `build/wuxcor/tt/delay/`, the launch-path edge recording under `build/wuxcor/tt/edges/`, and the factors of the five modes and both edges on stdout |
| `correlate` | 32.5 | `build/reports/correlate_L600_S0p21_tt.txt`, ending with `stage_share = 0.8690` and `path_error_pct = 2.241` |

The report is the file to open afterwards. Its header names the fit table and the two Liberty files read, which are the committed `lib/fit/din0_3_tt.txt`, `lib/hd/tt.lib` and `lib/pins/sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib` unless `-fit`, `-hd_lib` or `-stage_lib` names others. Section 6 says how to read it.

OpenSTA times the same launch path without parasitics with `sta/launch_path.tcl`:

```
WUXCOR_HD_LIB=lib/hd/tt.lib \
WUXCOR_STAGE_LIB=lib/pins/sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib \
WUXCOR_VERILOG=build/bench/tt/launch_path.v sta -no_init -no_splash -exit sta/launch_path.tcl
```

The script sets a 5 ns clock and reads no SPEF, so the victim net carries the pin's capacitance alone. Its max report is the setup check from `xlaunch_ff/CLK` through the output pin of each stage (`xpath_buf/X`, `xpath_mux/X`, `xpath_nand/Y`, `xvictim_driver/Y`) to `xpin_stage/D`, which arrives at 0.4891 ns. Its min report is the hold check of the launch flop itself, from the input `launch_d` to `xlaunch_ff/D`, with 0.0355 ns of slack.

### 1.2 The demo

`make demo` characterises the seven launch-path cells and the two distinct pin stages at tt, draws the 600 µm route at 0.21 µm, measures its Miller factors and correlates OpenSTA with the whole path in ngspice on the fresh libraries. It prints a line on stderr for each finished ngspice run (what ran, runs done of the total, seconds since the run list started) and the time of each command, so a long step shows that it is alive. Pinned to 2 cores (`taskset -c 6,7`), the characterisation part took 47 minutes, most of it the flip-flop searches of the three pin stages that it characterised then. That run was made before the delay match of the stage pins (three more ngspice runs) was added.

The files below are written under `build/` and are the ones to open afterwards.

| File | How to read it |
|---|---|
| `build/lib/hd/tt.lib` | Liberty of the hd cells; `cell_rise` and friends are indexed by input slew (ns) and load (pF), with the kit header's thresholds |
| `build/lib/pins/sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib` | one cell per distinct pin stage (its header lists every pin with its cell): the pin's capacitance (D), clock-to-Q, and setup and hold against CLK |
| `build/stages/tt/*.sp` | the stage subcircuits cut from the macro netlist, ports D CLK Q VDD VSS PROBE |
| `build/bench/tt/launch_path.v`, `.sp` | the launch path into the din0[3] stage, as Verilog for OpenSTA and SPICE for ngspice |
| `build/reports/correlate_L600_S0p21_tt.txt` | OpenSTA against ngspice on every stage of the path, per aggressor mode and victim edge; `stage_share` at the end is the worst coupled-stage error as a share of its bound (1 is the bound) |

After the demo the OpenSTA example above reads the fresh libraries when `WUXCOR_HD_LIB` and `WUXCOR_STAGE_LIB` name `build/lib/hd/tt.lib` and `build/lib/pins/sky130_sram_1kbyte_1rw1r_32x256_8_tt.lib`.

## 2. Tools

The project drives the tools in the table below, as installed on the machine.

| Tool | Version seen | Used for |
|---|---|---|
| tclsh with tcllib | 8.6.16 | the program and its tcltest suite |
| ngspice | 45 | every simulation, one thread per run |
| GNU parallel | 20240222 | run lists, one worker per core |
| flock (util-linux) | 2.41.5 | one command at a time on a step of the work folder |
| sha256sum (coreutils) | 9.7 | content stamps of the launch-path edge recording |
| OpenSTA (`sta`) | 3.1.0 | reading the written Liberty and SPEF, path timing |
| Yosys | 0.69 | mapping a small design onto the written library |
| Magic | 8.3 | route drawing and extraction |
| `signoff` | 1.6c | sign-off of the written library |

`signoff` is the project's sign-off command and is needed to prove any change. It re-simulates the written Liberty in ngspice and compares it with the kit's tables. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. Once `signoff/hd.toml` holds a `[[spec]]` row, signoff's liberty check only notes that the ss and ff corners have no hd library, so SIGNOFF PASS hd does not say that they are written; the pending row `wuxcor:tool:hd-corner-presence` and the listed miss `wuxcor:test:hd-corner-libraries` (`tests/corners.test`) hold that open.

## 3. Commands

The commands built so far are listed below, written as they paste into bash. Flags take the OpenSTA form `-key value`, a list goes in quotes and `''` is the empty value. `bin/wuxcor help` lists every command with each flag's default and meaning, and `bin/wuxcor COMMAND -help` one command. A boolean flag such as `-matched` takes 0 or 1 and nothing else, and `-jobs 0` runs one job per core.

| Command | Writes |
|---|---|
| `bin/wuxcor liberty -cells 'inv_1 nand3_2' -corner tt` | a Liberty library of the hd cells at the corner (`-out`, default `<work>/lib/hd/<corner>.lib`); `-sample 1` writes the CI sample (Section 4) |
| `bin/wuxcor bench -macro sky130_sram_1kbyte_1rw1r_32x256_8 -pins 'din0[3] addr0[2] csb0' -corner tt` | one stage netlist per distinct stage and the pin table under `build/stages/<corner>/`, the launch path as Verilog and SPICE under `build/bench/<corner>/`, and the stage Liberty with one cell per distinct stage (`-lib`, default `<work>/lib/pins/<macro>_<corner>.lib`) and its pin table beside it; `-sample 1` writes the CI sample |
| `bin/wuxcor route -victim 'din0[3]' -layer met2 -aggressor sky130_fd_sc_hd__clkbuf_8 -length 600 -spacing 0.21 -corner tt` | two parallel met2 wires drawn and extracted in Magic, one SPEF per net and the same segments as a SPICE subcircuit, under `build/routes/<corner>/L<L>_S<S>/`; `-routes training`, `unseen` or `all` builds a grid in place of the one route |
| `bin/wuxcor delay -net 'din0[3]' -mode 'earliest early nominal late latest' -length 600 -spacing 0.21 -corner tt` | delay, slew and Miller factor of the coupled stage for each aggressor mode and victim edge, with the ordering check |
| `bin/wuxcor fit -net 'din0[3]' -corner tt` | the Miller-factor table of the 15 training routes (`-out`, default `<work>/lib/fit/din0_3_tt.txt`), running `route` and `delay` where a result is missing, with the leave-one-out error of the fit |
| `bin/wuxcor correlate -length 600 -spacing 0.21 -corner tt -report FILE` | OpenSTA with the fitted factors against the whole path in ngspice on one route (`-routes unseen` for the grid): every stage, the coupled stage's share of its bound and the whole-path error, printed as `stage_share` and `path_error_pct`; it reads the committed `lib/hd/<corner>.lib`, `lib/pins/<macro>_<corner>.lib` and `lib/fit/<net>_<corner>.txt` unless `-hd_lib`, `-stage_lib` or `-fit` names others, and the report's header names the files read |
| `bin/wuxcor between -cells 'inv_1 nand3_2' -lib FILE -report FILE` | table error between grid points against fresh ngspice runs, at every table interval unless `-sample 1` asks for the CI sample |
| `bin/wuxcor between_constraints -lib lib/hd/tt.lib -cells dfxtp_1 -report FILE` | every setup and hold table of the flop or stage cells (all with a `setup_rising` group unless `-cells` names some) against a fresh bisection between grid points, each error as a share of 5 % or 2 ps and the worst printed as `constraint_share`; `-points ends` (the default) checks the middle of the last interval of each axis against the middle of the first of the other, `-points all` every interval, and `-netlist` replaces the cell's netlist |
| `bin/wuxcor tolerance -corner tt -report FILE` | the convergence study of the simulator options, deck kind by deck kind, on the run folders that `make models` (whole grids, because the CI sample writes its own `*_sample` folders), `make sample`, `make test` and `make correlate` leave in the work folder |
| `bin/wuxcor tolerance -part timing -corner tt -report FILE` | the window and step study of the coupled, path, glitch pulse and immunity decks, on the run folders that `make delay_report`, `make correlate`, `make glitch` and `make sample` leave in the work folder |
| `bin/wuxcor glitch -pin csb0 -length 600 -spacing 0.21 -corner tt -report FILE` | the crosstalk pulse at a held pin (Section 7): Rv, V_T, UNM and, per route and held level, the pulse model against ngspice with an ideal step and with clkbuf_8, and each peak's share of its bound, printed as `peak_share`; `-pin` takes a list, `-routes` a grid |
| `bin/wuxcor immunity -pins 'din0[3] addr0[2] csb0' -polarity 'low high' -corner tt -out FILE` | the noise immunity curve of each stage cell and polarity (Section 7.1) into a curve file, with ANTE; `-report` adds the curves and a text plot of each, and `-sample 1` bisects only the CI sample's four widths |
| `bin/wuxcor playback -pins 'din0[3] addr0[2] csb0' -polarity 'low high' -corner tt -lib FILE -curves FILE` | the stage library's noise tables bisected again in ngspice at four unseen widths per stage cell and polarity, printed as `immunity_error_mv` |
| `bin/wuxcor placements -pins 'din0[3]' -polarity high -corner tt -lib FILE -width S -from S -to S -step S` | the least flipping amplitude of one pulse width over placements stepped at most 5 ps apart across the flipping window, against the stage library's noise table at that width, printed as `placement_error_mv` |
| `bin/wuxcor speed -cell inv_1 -report FILE` | one session per arc against one ngspice process per point |
| `bin/wuxcor delay_speed -length 600 -spacing 0.21 -report FILE` | one session per route and edge against one process per mode |

Every command that takes one route (`route`, `delay`, `correlate`, `glitch`) takes 600 µm at 0.21 µm unless `-length` and `-spacing` say otherwise, and a flag given alone keeps the other's default. `-routes` runs a grid in place of that route, and a grid given together with a length or spacing is refused.

The work folder is `build/wuxcor` unless `-work` names another. A command run by hand writes only under `build/` unless a flag names another file (its libraries and fit tables under the work folder, stage netlists, launch paths and routes under `build/stages`, `build/bench` and `build/routes`), so only `make models`, `make hd`, `make stages` and `make fit` write the committed `lib/` and only the report targets write `reports/`. Each ngspice run has its own run folder there (for `delay`, under the net's own folder), and a run that fails or prints no value for a measure stops the command with that folder's path. A run folder that already holds the same deck, with every file it includes unchanged since, and all its values is reused. Every input and tool is checked before a command touches a run folder, and every SPEF, fit table and Liberty file that it will read is parsed, so a command that stops on bad input leaves earlier results as they were. `correlate`, `between` and `between_constraints` also refuse a Liberty file whose `nom_voltage` and `nom_temperature` are not those of the corner asked for. Each command locks every step folder of the work folder that it writes or reads from (`build/wuxcor/tt/correlate`, for example) with `flock`, and a second command on the same step stops at once with a message that names the holder. `delay`, `correlate` and `glitch` hold the `route` step as well, so that no `route` of the same work folder redraws a route under them.

The nand3_2 output edges of the launch path are recorded once per work folder and corner, in `build/wuxcor/tt/edges/nand_y`, and `delay`, `correlate` and `glitch` all read that recording under the `edges` step lock. The recording is reused only while its deck is the same, every file that the deck reads still has the SHA-256 stamped when it was recorded, and its waveform still matches its own stamp. The files read are the launch path netlist and each file it includes, followed as ngspice resolves them (a relative path from the including file's folder). Kit files are stamped by size and time and are not followed, because the model tree is large and is installed read-only. A recording that fails any of these checks is made again. A new recording whose waveform ends short of the 12 ns transient stops the command. The lock is the work folder's, so commands with different `-work` folders that share `build/routes` are not held apart. Every command that takes a pin checks it against the macro's SPICE netlist and the kit's LEF of the macro, and an unknown pin or one that is not an input stops it with the input pins listed. `bench -characterize {din0[3]}` characterises only the stages named, and `-characterize {}` none.

## 4. Characterisation

Thresholds and `slew_derate_from_library` are read from the kit's hd Liberty header of the corner (tt_025C_1v80 at tt). A header without one of them stops the command. Each arc is simulated in one ngspice session that loads the models once and steps through its grid with `alterparam` and `reset`. The grids are the project's own, with slews from 0.005 to 1.5 ns and loads from 0.5 fF to 300 fF. Most cells take a geometric grid of 12 slews by 14 loads. inv_1 and nand3_2, which drive and feed the victim net, take 29 slews by 26 and 24 loads, held to 1 % of ngspice between grid points by `tests/between.test` (misses are listed in `signoff/pending`). CI checks a fixed sample of the table intervals, chosen by position: the last slew interval and the last load interval whole, every third interval of both axes elsewhere, and the interval of each table's worst point in `reports/between.txt`, so that every listed miss is run where the full check found it. `make between` checks every interval and writes that report. inv_1's loads run to 400 fF, because the 800 µm route at 0.14 µm loads it with about 308 fF at a late factor near 3. An input that sensitises the output in more than one state of the other inputs (the data inputs of mux2_1) gets one arc per state, characterised over the whole grid and written with `when` and `sdf_cond`. OpenSTA picks among them by `set_case_analysis`, and without it takes the largest for max paths and the smallest for min paths.

Inputs are straight ramps, except on inv_1. Its inputs follow the nand3_2 output edges that drive it in the launch path, because nand3_2 approaches each rail slowly and a ramp of the same transition drives inv_1 about 6 % faster than that edge does. One ngspice run of the launch path up to inv_1 (`decks/driver_edges.sp`, the victim net loaded with 13 fF) records each edge at 15 levels from 1 % to 99 % of its swing. Each edge is then scaled so that its slew thresholds lie as far apart as a ramp's, and replayed at every slew of the grid. The library writes the two shapes as `normalized_driver_waveform` groups, which inv_1 names in `driver_waveform_rise` and `driver_waveform_fall`, and signoff drives inv_1 with them when it simulates the tables again.

Every deck takes its simulator options from one table in `src/tolerance.tcl`, by deck kind, through the `@OPTIONS@` field of its template. The settings come from the convergence study in `reports/tolerance.txt` (`make tolerance`), which runs one source deck of each kind, holding its whole table or route grid, at reltol 1e-6 with trtol 1 and at five looser settings, and keeps for each kind the loosest setting whose every figure that the command reads stays within 0.1 ps or 0.05 % of the first. Arc, clock-to-output, setup and hold, coupled and path decks keep reltol 1e-6 and trtol 1, because reltol 1e-5 already moved some of their delays by 0.13 to 1.1 ps. The pin match, grounded, recorded-edge, leakage, AC and DC decks run at reltol 1e-3 with trtol 7, the pin charge runs at reltol 1e-5, and the bench checks keep the ngspice defaults.

The coupled, path, glitch pulse and immunity decks also take their maximum step and window from a second table in `src/tolerance.tcl`. The maximum step is the fastest stimulus edge of the run divided by the kind's edge steps: the victim's recorded edge or the aggressor's ramp in a coupled or path session, the driver's input ramp in a glitch pulse deck, and the pulse's edge or the clk0 ramp in an immunity run. A coupled or path run stops the kind's margin after the latest event that its session has already measured or placed, such as the victim's last slew crossing in the quiet run or the aggressor's end from its run alone. A glitch pulse deck, which has no earlier run, stops the margin after its aggressor edge ends, except the deck that records a pulse for the scaled-pulse check, which keeps its bound because the pulse is cut down to a small share of its peak. No run goes past the bound window that it had before, for a coupled session the lead time, 2 ns and 60 kΩ times the route's capacitance, and the quiet run, whose events no earlier run has measured, keeps that bound. A run whose pin or aggressor has not passed its last slew threshold at the stop, or whose pulse has not come back within a quarter of its height, runs again over the bound, and the session prints how many runs did so as `widened`. An immunity run already stops 50 ps after its read of Q, so only its step is studied. Edge steps of 0 keep the earlier step of a 2000th of the bound, and a margin of 0 keeps the bound. The settings come from the window and step part of `reports/tolerance.txt` (`make tolerance_timing`). It runs each source deck at every pair of edge steps and margin and takes for each kind the cheapest setting, by its seconds summed over the kind's source decks, whose every figure stays within 0.1 ps or 0.05 % of the earlier setting, or within 0.5 mV for an amplitude. The other deck kinds keep their earlier windows and steps, which the pending row `wuxcor:review:timing-kinds` records.

The window and step study in `reports/tolerance.txt` (`make tolerance_timing` at tt, on 7 cores) chose the settings in the table below.

| Kind | Edge steps | Margin | Seconds against the earlier setting |
|---|---|---|---|
| coupled | 2 | 2 ns | 66.0 s against 94.1 s (0.70) |
| path | 1 | 0 (the bound) | 84.8 s against 121.3 s (0.70) |
| glitch pulse | 1 | 2 ns | 29.0 s against 53.2 s (0.55) |
| immunity | 0 (a 2000th of the window) | its own, 50 ps after the read | 211.6 s, unchanged |

Every looser step moved an immunity run's pin-to-master delay by 5 to 15 ps, past the 0.1 ps bar, so those decks keep the earlier step. The seconds are one ngspice run each on 7 cores side by side, so settings within a few percent of each other can change places between two runs of the study. In the study of this table the coupled kind's next cheapest passing setting, edge steps 1 over the bound, took 68.7 s.

The CI sample of the hd library holds one cell of each kind that the generator writes (nand2_1 and buf_2 with straight ramps, inv_1 with its driver waveforms, mux2_1 with one arc per side state, and dfxtp_1 with its setup and hold tables). It keeps buf_2 beside nand2_1 because Yosys's `abc` stopped with status B when it mapped the suite's designs onto a sample without a buffer.

With `-sample 1`, `wuxcor liberty` runs only the first, middle and last index of every table axis of a cell's grid (index 0, floor((n - 1) / 2) and n - 1 of n points) on the same decks and settings as the whole library, so each sampled entry is the whole library's value at that point. An axis of two or three points stays whole, which keeps both rows of inv_1's driver waveforms, and the constraint tables of dfxtp_1 and the stages hold clock and data slews of 0.005, 0.27 and 1.5 ns, indices 0, 4 and 9 of 10. Pin capacitance is still read at the whole grid's reference point, which the sample runs as well where it leaves it out. The header comment lists the indices held for every cell and the command that wrote the file. `bench -sample 1` takes the same choice for the stage library, whose data pin match keeps all 11 capacitors because the pin's capacitance is interpolated between them. `tests/sample.test` compares every table entry and numeric attribute of the fresh sample with the committed `lib/hd/tt.lib` at the same grid point. A sample of the five CI cells agreed with it in all 792 values to the six digits written, so the test allows one unit in the sixth digit.

The library holds sky130_fd_sc_hd__nand2_1 beside the launch-path cells because Yosys's `abc -liberty` stopped on an assertion with a library whose only NAND gate has three inputs.

Flip-flops (dfxtp_1 and the pin stages) are characterised in the same way. Setup and hold are the least data-to-clock separation, at the delay thresholds, at which the flop stores the new value with its clock-to-output delay pushed out by at most 10 % over the delay with data long settled. Each is found by bisection inside one ngspice session per table, after both ends of the bracket have been run and found to disagree. The first point of a table searches the full bracket in 14 steps. Every later point starts from a bracket 2^7 final steps wide around its neighbour's result, with both ends on the full search's own grid, so it ends on the same final bracket. A bracket that does not hold is widened fourfold past its failing end at most twice, and then the search falls back to the full bracket. Every run's plot is thrown away once the search has read it, so that a session of 100 searches stays within a few hundred MB. Clock-to-output runs in two sessions, one per output edge. Constraint tables are 10 × 10 over clock and data slew, at 0.005, 0.03, 0.08, 0.16, 0.27, 0.4, 0.58, 0.82, 1.15 and 1.5 ns on both axes. Setup and hold bend with both slews up to about 1 ns and cross zero there, where 2 ps is the whole bound, so the steps grow only from 25 ps to 0.35 ns. `make between_constraints` runs a fresh search at the middle of every interval of every setup and hold table of dfxtp_1 and of both stage cells (81 points a table, 972 in all), reads the table there bilinearly as OpenSTA does (index_1 the clock transition, index_2 the data transition) and holds it to 5 % or 2 ps, whichever is larger (`reports/between_constraints_tt.txt`). Each of these searches starts from a bracket around the table's value on the library's own search grid, so it ends where the library's full search would. A trial of the check whose transient stops with ngspice's "Timestep too small" runs once more at a quarter of the maximum step and echoes a line that says so; the log parser accepts a stopped transient only with such a line of its own, and a second stop fails the command. One trial of the stage check (csb0, setup with data rising, clock 0.113 ns, data 0.208 ns) stopped so at tt, and its retry ran through. In the run of `make between_constraints` that wrote the committed report, no point of the 972 lies past the bound: the worst is 0.65 of it, dfxtp_1's hold with data falling at clock 0.971 ns and data 0.012 ns (35.25 ps in ngspice, 1.30 ps less in the table), and the worst of the stages 0.52 (din0[3] stage, hold with data falling, clock 0.012 ns, data 0.971 ns, 1.04 ps). The signoff rows `constraints_dfxtp_1`, `constraints_din0_3` and `constraints_csb0` run the same check on every CI run, on all four tables of the cell, at the middle of the last interval of each axis against the middle of the first interval of the other. Leakage per stored state is read after 100 µs of settling, because inner nodes of the flop settle through leakage alone.

The D pin of a pin stage is the victim net's load, so its capacitance is matched to the delay that inv_1 sees. For each edge it is the capacitor that gives inv_1 the same delay as the pin, with both driven through the launch path in one ngspice run (`decks/pin_match.sp`, 11 capacitors from 0.5 to 20 fF). Charge over the whole swing also counts what flows after the pin has crossed its threshold, and gave the din0[3] stage 4.74 fF for a falling pin where the delay match gives 3.85 fF. The CLK pin and dfxtp_1 keep charge over swing.

Each pin stage is cut from the macro's SPICE netlist by `bench`: the flop that the pin reaches first, the clock buffer pdriver_1 from clk0, and the other 47 gate cells on the buffered clock net as one capacitor measured in ngspice. The stage subcircuit has the ports in the table below.

| Port | Net |
|---|---|
| D | the macro pin |
| CLK | clk0 |
| Q | the flop's output |
| VDD, VSS | the macro supplies |
| PROBE | the master latch node a_11_624# |

Pins whose cut stages are the same circuit share one stage cell. `bench` flattens each stage to its devices and compares them device by device: model, W, L, every other parameter and the wiring, with instance and net names dropped. The comparison refines classes of nets and devices from the ports inwards and then checks the mapping that results on every device, so a stage is shared only where such a mapping was found and checked. A stage that matches an earlier pin's takes that pin's cell, named after the first pin that reaches it. On the default pins din0[3] and addr0[2] reach the same openram_dff input and share `sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage`, while csb0's dff_buf_0 adds two inverters and keeps its own cell. The pin table `build/stages/<corner>/<macro>.pins` gives every pin its cell, and every command that takes a pin finds its stage there. A library that `bench` writes carries the same table in its header comment and in `<macro>.pins` beside it (`lib/pins/sky130_sram_1kbyte_1rw1r_32x256_8.pins` for the committed one). Characterisation, the immunity curves, the playback and the glitch runs take each cell once, and their reports name every pin that the cell answers for.

## 5. Routes and Miller factors

`route` draws the victim and the aggressor as minimum-width met2 wires (0.14 µm, read from the tech file's DRC rule) over substrate and extracts them with `cthresh 0` in the corner's Magic extract style: `ngspice()` at tt, `ngspice(hrhc)` at ss and `ngspice(lrlc)` at ff. Resistance is the style's sheet resistance from the tech file times the number of squares, because Magic's `extresist` crashed on such a pair. Each wire is split into pi sections of 25 µm (at least 4) and the coupling is spread over the section pairs. OpenSTA reads each net's SPEF under the names `early` and `late`, bound by `define_scene`, and the command fails if any routed driver is left unannotated.

The training routes are 50, 100, 200, 400 and 800 µm long at 0.14, 0.28 and 0.56 µm spacing, and the unseen routes 75, 150, 300 and 600 µm at 0.21 and 0.42 µm. `route` refuses a length or spacing outside the training range.

`delay` simulates inv_1 driving the victim route into the din0[3] stage, with clkbuf_8 driving the aggressor route into an inv_1. The victim driver's input is the nand3_2 output edge of the launch path, recorded once per work folder and corner (Section 3) and replayed. One ngspice session per route and victim edge runs the victim with the aggressor quiet, which gives its last threshold crossing t50 at the pin, then the aggressor alone with the victim held, then each mode, with the aggressor placed on the wire at the pin end as the table below gives. The aggressor's end is its extrapolated rail point, the far slew threshold crossing plus a third of its 20 to 80 % time, where a straight ramp through the same thresholds reaches the rail, so ideal ramps give the lecture's −1, 0, 1, 2 and 3.

| Mode | Aggressor wire edge | Aggressor driver input ramp | Placement on the victim's quiet t50 |
|---|---|---|---|
| earliest | same as the victim's | half the victim driver's | the aggressor's extrapolated end |
| early | same | equal | the aggressor's threshold crossing |
| nominal | held at the victim's starting level | none | none |
| late | opposite | equal | the aggressor's threshold crossing |
| latest | opposite | half | the aggressor's extrapolated end |

Every deck that moves the aggressor takes its driver's input source from one piece, `decks/aggressor_source.sp`. The placement is set from the run of the aggressor alone, and each mode prints where the aggressor's edge landed against its target in the coupled run (`placed`), because the victim's own coupling moves it by a few tens of ps on the long routes. A placement that would start the aggressor before time zero stops the run with the offset in the message.

The Miller factor is alpha = dQ/(0.5·C12·Vdd), where dQ is the charge through every coupling capacitor of the simulated subcircuit from the first stimulus edge to the victim's last threshold crossing at the pin, and C12 is taken from that subcircuit. With `-matched 1` each route is run again with every coupling capacitor grounded at its victim node and scaled, as STA's reduction does: once at alpha, which gives the method's own error against the coupled delay, and in a bisection of 12 steps for the delay-matched factor. `-routes training`, `unseen` or `all` runs a grid and reuses every run folder that already holds the same deck and its results. alpha must not fall by more than 0.01 from one mode to the next, earliest to latest. A step down stops the command, and `-ordering count` prints the number of steps instead, which signoff's delay bench holds at zero at tt, ss and ff. The victim delay of each mode is listed in the same order with every step down and its size. That is information and not a check, because late and latest swap where the wire sets the aggressor's edge. On the 600 µm route at 0.21 µm latest comes 15.1 ps (rise) and 11.5 ps (fall) sooner than late in the stage deck (`reports/delay_tt.txt`) and 14.8 ps and 11.4 ps sooner in the whole-path run (`reports/correlate_tt.txt`). OpenSTA gives the two modes delays within 0.1 ps of each other there, because their fitted factors agree to four digits (2.9751 and 2.9752 for a rising victim).

`-sweep unseen` runs the opposite aggressor (equal ramp) on each route of that grid at 21 placements of its pin-end crossing, t50 + x·T with x from −0.5 to 1.5 in steps of 0.1, where T is the victim's full quiet transition at the pin. The report gives the largest delay over the placements and lists every placement at which the victim, having crossed and settled within 10 % of Vdd of its new rail, is pulled back over the threshold. Such a point is a noise failure for `glitch` and no Miller factor is asked to hold it.

## 6. Fit and correlation

`fit` reads the charge-based factor alpha and the delay-matched factor k of each mode and victim edge from `delay` on the 15 training routes and writes them as one table. `make models` (or `make fit`, from the delay runs already in the work folder) writes the committed table `lib/fit/<net>_<corner>.txt`, and CI compares it on a sample route (100 µm at 0.28 µm, alpha only). By hand `fit` writes `<work>/lib/fit/<net>_<corner>.txt` unless `-out` names another file. At any route inside the training range the factor is interpolated bilinearly in (ln L, ln S), and a route outside the range is refused. The leave-one-out pass predicts each interior training route from its two neighbours along each axis where it is interior.

`correlate` times the launch path in OpenSTA once per mode and victim edge, with that mode's fitted factor on both nets' SPEF under the names `early` and `late`, read with `-keep_capacitive_coupling -coupling_reduction_factor` and bound by `define_scene`. A negative factor, which OpenSTA refuses, is folded into the ground capacitance of a copy of each SPEF, every node taking alpha times its own coupling, and a factor that would leave any node negative is not written and is listed. The victim edge is chosen with `-rise_through` or `-fall_through` on `xpin_stage/D`. The SDC sets a 10 ns clock with a 0.05 ns clock transition and 0.05 ns input transitions, and the ngspice clock and data sources are ramps with the same transitions by the kit header's thresholds and derate.

The transistor-level reference is the whole path in one ngspice session per victim edge (`decks/path.sp`): the kit's cells as `bench` writes them in `launch_path_routed.sp`, the route subcircuit, the pin stage and the aggressor with its sink, placed mode by mode by the same routine and the same aggressor source as the stage deck. The first clock edge stores the starting value and the launch edge follows at 1.5 ns. Because the launch flop powers up in whichever state the operating point finds, a switch holds the stage pin at its starting rail until 0.9 ns. Every pin that `report_checks -format full` lists is measured at its threshold, so each span between consecutive pins is compared, and the coupled stage (`xvictim_driver/A` to `xpin_stage/D`) as a share of 5 % or 2 ps, whichever is larger. The whole path from `xlaunch_ff/CLK` to `xpin_stage/D` is timed in one more OpenSTA run per victim edge that reads the early factor under `early` and the late factor under `late`, so that its min path is compared with the early ngspice run and its max path with the late one, as an error in percent. The report adds text histograms of the error by aggressor mode and by stage, each with its worst point.

### 6.1 Gates and planted faults

signoff's `sram_pins` configuration runs each of the 8 unseen routes as its own bench (`corr_L75_S0p21` to `corr_L600_S0p42`) and judges two rows per route at tt, until the ss and ff libraries that OpenSTA would read exist. `make correlate` runs the same routes into `reports/correlate_tt.txt`. The rows are listed in the table below.

| Row | Figure | Bound |
|---|---|---|
| `stage_<route>` | worst coupled-stage error over the five modes and both edges, as a share of its bound | at most 1 |
| `path_<route>` | worst whole-path error, min and max, both edges | at most 10 % |
| `delay_ordering` | steps down of alpha from earliest to latest at 600 µm and 0.21 µm, at tt, ss and ff | 0 |

Each planted fault below is a patch under `tests/faults/` that signoff applies to a copy of the project. Each patch has one `[[fault]]` entry, which names the one row that exposes it on the 600 µm route at 0.21 µm, where coupling is largest, so that signoff reruns that route alone at each corner where the row holds.

| Patch | Bug | Row it fails |
|---|---|---|
| `aggressor_edge_inverted.patch` | the aggressor source's edge inverted | `stage_L600_S0p21` |
| `coupling_pf.patch` | SPEF coupling written in pF under a fF unit; `tests/faults/rewrite_spef.tcl` writes the route's SPEF again, because `route` reads back every SPEF it writes and refuses this one | `stage_L600_S0p21` |
| `victim_nmos_length.patch` | the NMOS of the victim driver in the routed path netlist twice as long | `stage_L600_S0p21` |
| `alpha_swap.patch` | the OpenSTA script reads each bound with the other bound's factor | `path_L600_S0p21` |

The ordering check has no fault entry of its own. Its tcltest cases in `tests/delay.test` cover a step down just past and just inside the resolution, one between the first two modes, equal factors and a garbled factor.

### 6.2 The short routes

The 75 µm routes set the two characterisation rules of section 4, because there the victim driver's own tables and the pin's capacitance decide the coupled stage, and coupling plays little part. With straight-ramp tables for inv_1, OpenSTA timed a rising victim 5.8 % fast at 0.42 µm in nominal mode (121.9 ps against 129.3 ps), 1.15 times the bound. With nand3_2's edges on inv_1 alone, the falling victim came out up to 3 ps slow (1.48 times the bound, earliest mode at 0.42 µm), from the D pin's charge-based capacitance.

With both rules, `make correlate` gives the worst coupled-stage share and whole-path error of each unseen route at tt in the table below (`reports/correlate_tt.txt`).

| Route | Worst coupled-stage share | Mode and victim edge | Worst whole-path error |
|---|---|---|---|
| L75_S0.21 | 0.35 | earliest, rise | 1.27 % |
| L75_S0.42 | 0.39 | late, fall | 1.25 % |
| L150_S0.21 | 0.39 | latest, fall | 1.23 % |
| L150_S0.42 | 0.29 | latest, fall | 1.22 % |
| L300_S0.21 | 0.57 | latest, fall | 1.48 % |
| L300_S0.42 | 0.46 | latest, fall | 1.26 % |
| L600_S0.21 | 0.87 | latest, fall | 2.24 % |
| L600_S0.42 | 0.74 | latest, fall | 1.79 % |

## 7. Crosstalk pulse at a held pin

`wuxcor glitch` answers the integrator's second question: how large a pulse a route beside the pin puts on a victim that its driver holds at a rail, and whether that pulse flips the value the stage captures. It gives the pulse model and its bound, the unity-gain margins and the route verdict against the pin's noise immunity curve, which `wuxcor immunity` builds and `wuxcor playback` checks (Section 7.1). Pins that share a stage cell (Section 4) are run once, and every line names each pin that the cell answers for.

For each pin it runs one static ngspice session (`decks/glitch_static.sp`): inv_1 with its input held and its output on a source, and the pin's stage with clk0 low and the pin on a source. It gives Rv of each held level as the slope of the driver's output current at its rail (a DC sweep of ±1 mV), V_T as the threshold that ngspice reports at the held operating point for the stage's input NMOS (held low) or the magnitude of its input PMOS's (held high), X1009 and X1010 of the SRAM flop as the stage netlist's header names them, the small-signal capacitances of the pin and of the driver output at the held level and across the whole swing (imaginary part of the admittance at 100 MHz), and the pin's transfer curve read at the master node probe in 1 mV steps. UNM(l) = V_iul − V_oul and UNM(h) = V_ouh − V_iuh come from the curve's two points of slope −1 (noise analysis lecture, Circuit Noise Margins); a curve with none, one or more than two such points stops the command.

Each route has two copies of the coupled stage (`decks/glitch_pulse_route.sp`), run through both held levels in turn. The routes of a pin are sorted by capacitance and share pulse sessions (`decks/glitch_pulse.sp`) of at most three routes, because every session loads the models once. The routes of a session share one transient, which stops 2 ns after the aggressor edge ends (Section 4) unless a pulse has not come back within a quarter of its height by then, in which case the transient runs again to the longest route's bound, and each route's measures keep their own window inside it. Against one session per route, this moved the peaks of csb0's 23 routes at tt by at most 0.05 mV and the pin charge Cq of a step run by at most 0.009 fF (0.22 %), because the routes share the time points. In the first copy an ideal 1 ps step drives the aggressor wire's driver end, in the second clkbuf_8 drives it from a straight ramp as long as the recorded nand3_2 edge of the launch path in the aggressor input's direction. A 0 V source in series with the pin gives the charge the pin takes up to the peak. The report gives, per route and held level, Cc (all coupling capacitors of the route subcircuit), Cv (the route's victim ground capacitance, the pin and the driver output at the held level, small-signal), k_c, tau_c and the noise current of paper Section 2, equation 6 (Energy-efficient Dynamic Circuit Design in the Presence of Crosstalk Noise), zero where k_c·Vdd ≤ V_T and otherwise checked against Simpson's rule on equation 4 within 0.1 % before it is written; then for each run the ngspice peak, the step model k_c·Vdd, the ramp model Rv·Cc·Vdd/t_r·(1 − exp(−t_r/tau_c)) at the run's own aggressor 0 to 100 % time at the pin (5/3 of its 20 to 80 % time), the error of both, and the peak's share of the lecture's bound Vdd·Cc/Ctot (Cross Talk Noise).

Ctot counts Cc, the route's victim ground capacitance, the pin by the charge that it takes in the run itself divided by the peak (design review R26) and the driver by its small-signal output capacitance averaged over the run's own swing (design review R30). The driver is counted over the swing because its output capacitance is not linear: held high, inv_1 shows 1.25 fF at the rail and 0.87 fF per volt over a 0.80 V swing, and with the rail value an ideal step on 50 µm at 0.14 µm peaked at 1.0084 of its bound at tt (csb0). The report shows the share under the rail value as well (column `held`). The command prints the largest share as `peak_share` and stops if any peak exceeds its bound. `make glitch` writes `reports/glitch_tt.txt` for the three pins over all 23 routes; signoff's `glitch_pulse` bench runs csb0 over the same routes and holds `peak_share` at most 1 (row `peak_bound`, tt only until the ss and ff part), and its fault `peak_from_ground.patch` reads each peak against ground instead of the held level, which the bound must refuse. On 2 cores the bench added about 117 s to signoff's spec step, its fault about 124 s to the faults step and `tests/glitch.test` 32 s (`reports/ci_budget.txt`, the clean-clone run of 755b45a).

The report ends with the route verdict. For every route and held level the driver run's pulse at the pin, its peak and its width at half height, is held against the pin's curve of that held level (Section 7.1, from `-curves`, the committed curve file by default), and the margin is the curve's height at that width less the peak, negative where the pulse would flip the captured value. A pulse narrower than the curve's first point w1 is immune if it is no wider than the widest immune listed width, and is otherwise judged at w1 (design review R29); a pulse wider than the curve is refused. A negative margin is a finding for the integrator, printed in the report and not listed as a miss of the project. With `-sweep 1` (as `make glitch` runs it) the command also reads every waveform of `delay`'s placement sweep on the unseen routes for din0[3] and takes each victim that crosses its threshold more than once (design review R28): a kick after the victim settled within 10 % of its rail is measured from its last settling and held against the curve of the level it settled at, and a kick during the transition is printed as a push-out, the last crossing less the quiet t50, beside latest's. With `-scaled 1` it drives the csb0 stage with the 800 µm, 0.14 µm route's own recorded pulse held high, scaled until it flips, over the offset list, and compares the least scaled peak with the curve at the pulse's width (20 mV). In `reports/glitch_tt.txt` (`make glitch`) the driver-run pulse of that route flips csb0 held high (margin −13.6 mV), one sweep kick on 600 µm at 0.21 µm flips din0[3] (−47.3 mV at x = 0.6), the largest push-out is 1166.9 ps against latest's 835.8 ps on the same route, and the scaled pulse flips at 1.0626 V against the curve's 1.0799 V (−17.3 mV, within its 20 mV), with its least at the first offset of its list (pending row `wuxcor:review:scaled-pulse`). Three pulses held high on din0[3] and csb0 (100 µm at 0.28 and 0.56 µm, 75 µm at 0.21 µm), 89 to 108 ps wide, are judged at w1 = 110.8 ps with margins of 1076 to 1240 mV, since that width now flips.

### 7.1 Noise immunity curves and their Liberty tables

`wuxcor immunity` builds the noise immunity curve of paper Section 3 for each stage cell and polarity (held low with a rising pulse, held high with a falling one), in one ngspice session each (`decks/immunity.sp`, run at the constraint searches' simulator options). An ideal source drives the pin with a symmetric triangular pulse from the held level, whose width at half height is the curve's width (its base is twice that), and the value that the stage captures at the next clk0 edge is read at Q 1.2 ns after the edge; a reading that is not within 10 % of a rail stops the command. The widths are a fixed list, 40 ps times 1.29 to the power 0 to 17 (40 ps to 3.03 ns, adjacent ones at most 1.3 apart). A pulse can reach the pin at any time against clk0, so each point is the least amplitude over placements of the pulse peak. The session first finds the offset after the clk0 edge, of 100 to 350 ps in 50 ps steps, that needs the least amplitude at the middle width (396 ps), and predicts each width's placement from it, moved by the difference between its pin-to-master delay and the middle width's, each measured from the peak of a pulse of Vdd/6 to the extreme of the master node probe with clk0 held low. At each width it runs a 0 V pulse at the prediction, which must keep the captured value (otherwise the width fails with both captured values in the message), and then searches the placement: the prediction and 4 steps each way of 10 ps or a 40th of the width, whichever is longer; up to 4 more steps where the best lies at an end; then from the best, steps of a half, a quarter and an eighth of that step each way, at most 3 in a row, for as long as they lower the amplitude. Each placement tried runs once at the lower end of the best bracket so far and is passed over where that keeps the captured value; where it flips, the amplitude is bisected again from 40 mV below that end in 5 halvings (1.25 mV), or from 0 V in 10 where that end flips too. The first placement that flips at Vdd is bisected from 0 V to Vdd in 10 halvings (1.8 mV at tt). A width where no placement tried flips at Vdd is immune, with no table point; a width wider than the first flipping one (w1) that is immune fails, and so does a search whose extension or fine steps still lower the amplitude at their last step. The point is the middle of the best bracket. In `make stages` at tt the least lay up to 152 ps before the prediction (held high at 3.034 ns) and up to 55.3 mV below the bisection at the prediction alone (held high at 142.9 ps, 1.5575 V against 1.6128 V), and 110.8 ps held high, which keeps the captured value at Vdd at the prediction, flips at 1.7446 V 244 ps after the clk0 edge, so that curve's w1 is 110.8 ps. ANTE = E(V²·T) over the curve's points (equation 10) is printed per pin and polarity. The curves are written to a curve file (`lib/pins/<macro>_<corner>.curves`, by `make stages`), and `bench -curves FILE` writes them into the stage library as `noise_immunity_low` and `noise_immunity_high` over `input_noise_width` on a `noise_lut_template`, inside the data pin's `setup_rising` timing group, the group in which the Liberty Reference Manual (timing group, noise immunity groups) places them. signoff's liberty check and the correlate benches' OpenSTA runs read the library with them; neither OpenSTA nor Yosys uses the tables, so they are played back in ngspice.

`wuxcor playback` plays the committed stage library's tables back in ngspice, once per stage cell and polarity (`-polarity` takes `low`, `high` or both), at four widths that the curve never saw: the geometric middles of the curve's first interval, of the intervals a third and two thirds along, and of its last. Each is searched as the curve's widths are, around the curve's offset moved by its own measured delay, and the least is compared with the table's value interpolated linearly in width, as a Liberty reader takes it; a width outside the table is refused, never extrapolated. The worst difference over the cells and polarities run is printed as `immunity_error_mv`. signoff runs one playback bench per stage cell and polarity, listed in the table below, and each row holds its figure to 20 mV, the specification's one figure for all pins (tt only until the ss and ff part). `wuxcor placements` steps the pulse peak across the whole flipping window at one width, from 100 to 400 ps after the clk0 edge in 5 ps steps by default, after a Vdd run at each end that must keep the captured value, and compares the least amplitude over those placements with the table. signoff's bench `placements_din0_3_high` runs it at 162.3 ps held high on din0[3], between the curve's points at 142.9 and 184.3 ps, and its row `placements_din0_3_high` holds the figure to 20 mV (tt only until the ss and ff part). On the rebuilt library at tt (`bin/wuxcor placements -pins 'din0[3]' -polarity high -width 162.3e-12`) the least is 1.4903 V at 230 ps after the clk0 edge, against the table's 1.4987 V (−8.47 mV).

| Bench | Row | Stage cell, pins | Held |
|---|---|---|---|
| `playback_din0_3_low` | `immunity_din0_3_low` | din0[3] (also addr0[2]) | low |
| `playback_din0_3_high` | `immunity_din0_3_high` | din0[3] (also addr0[2]) | high |
| `playback_csb0_low` | `immunity_csb0_low` | csb0 | low |
| `playback_csb0_high` | `immunity_csb0_high` | csb0 | high |

The first bisection of each playback search starts from a bracket of ±40 mV around the table's value at its width, clamped to 0 and Vdd. Where the lower end keeps the captured value and the upper end flips it, the session bisects between them in as many halvings as bring the bracket to 1.76 mV (Vdd/2^10) or below, which is 6 halvings (1.25 mV) for the whole 80 mV; where both ends flip, it bisects from 0 V to the lower end in 10 halvings, and where the upper end keeps, from it to Vdd in 10 if Vdd flips, and otherwise the placement is passed over. Each row of the report names whether that bracket held (`held` or `fell back`) and the least's peak after the clk0 edge. The table below gives the transients and the worst error of the four signoff benches' sessions at tt, from the playback of `make glitch` on the rebuilt library; in each the worst lies at the narrowest unseen width, where the curve bends most between its points, and only the bracket of held high at 125.8 ps fell back.

| Bench | Transients | Worst error | At width |
|---|---|---|---|
| `playback_din0_3_low` | 121 | −11.88 mV | 97.5 ps |
| `playback_din0_3_high` | 155 | −15.76 mV | 125.8 ps |
| `playback_csb0_low` | 121 | −11.88 mV | 97.5 ps |
| `playback_csb0_high` | 155 | −15.76 mV | 125.8 ps |

CI rebuilds the curve of din0[3] held low into the stage sample at four widths of the list (`immunity -sample 1`: 85.9 ps, 395.7 ps, 1.096 ns and 3.034 ns, the middle width among them because the alignment runs there), and signoff compares it with the committed `lib/pins/sample/`. The fault `table_step_read.patch` reads each noise table as steps, the height of the listed width below, which the playback must refuse; its entry reruns the row of din0[3] held high. On 2 cores part 2 added about 14.6 minutes to CI, against the plan's 8 for glitch at tt: the immunity sample 216 s, `tests/immunity.test` 43 s, the `glitch_immunity` bench about 295 s of signoff's spec step and its fault about 323 s of the faults step (`reports/ci_budget.txt`, the clean-clone run of 5d6c6e8, 52.0 minutes in all).

## 8. Reports

The short reports under `reports/` each name the command that wrote them.

| Report | Contents |
|---|---|
| `reports/between.txt` | worst table error between grid points of inv_1 and nand3_2 |
| `reports/between_constraints_tt.txt` | every setup and hold table of dfxtp_1 and of each stage cell against fresh searches at the middle of every interval (`make between_constraints`) |
| `reports/speed.txt` | characterisation speed, session per arc against process per point |
| `reports/delay_tt.txt` | the charge-based factor's own error over the 23 routes at tt, with the delay-matched factor beside it, the delay order of the modes and the placement sweep on the unseen routes |
| `reports/delay_speed.txt` | Miller-factor speed, session per route and edge against process per mode |
| `reports/fit_tt.txt` | leave-one-out error of the fit at tt, per mode and edge, for alpha and k |
| `reports/correlate_tt.txt` | the correlation over the 8 unseen routes at tt (`make correlate`): every span, mode and edge, the coupled stage's share of its bound, the whole-path errors, and histograms by mode and by stage with the worst point of each |
| `reports/glitch_tt.txt` | glitch at tt (`make glitch`): Rv, V_T, the small-signal capacitances and UNM of each pin; per route and held level the pulse model, both ngspice runs, both models' errors, each peak's share of its bound and the route verdict; the noise immunity curves of each pin and polarity with the bracket ends seen, ANTE and a text plot; the playback of the committed noise tables with each error |
| `reports/tolerance.txt` | the convergence study: the simulator options (`make tolerance`), then the window and step of the timed kinds (`make tolerance_timing`), each source deck at each setting with its seconds, its worst time, share and amplitude, and the setting chosen per deck kind |
| `reports/ci_budget.txt` | CI time by step on 2 cores, read from a `.ci/run` log by `tests/ci_budget.tcl` (`make ci_budget LOG=FILE RUN=DESCRIPTION`) |

## 9. Open items

`signoff/pending` lists every figure not met yet and every part of the specification not built yet, one row each. CI prints it at the end of every run.

A test case that fails and stands in the list is a listed miss. Its row gives the figure it measured and the case's resolution, in the form `wuxcor:test:NAME   figure VALUE UNIT within RESOLUTION; reason`, and the case records the figure it measures on every run. The test runner (`tests/all.tcl`) fails the run when a listed miss passes, records no figure, or records one that moved from the listed figure by more than the resolution, so a listed miss can neither vanish nor drift unnoticed.
