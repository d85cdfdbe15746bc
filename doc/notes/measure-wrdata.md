# Waveform files of the signoff benches

The wake, step and loop benches write their waveforms with ngspice `wrdata`, and the post scripts in scripts/ read them through `measure::read_table`. Every bench that writes such a file must set these in its control block:

```
set wr_singlescale
set wr_vecnames
option numdgt=10
```

ngspice 45 then writes one header line of vector names followed by one line for each point of the sweep. The scale (`time` or `frequency`) comes first, once. Names are written exactly as typed in the `wrdata` command, so `V(EN)` stays upper case. The reader keeps them in lower case because ngspice names are case-insensitive. A complex vector of an AC analysis is written as two columns under the same name, real part first, and is read as `real(NAME)` and `imag(NAME)`. A real vector of an AC analysis, such as one made with `mag()`, keeps one column.

| Post script | File | wrdata command | Figures |
|---|---|---|---|
| post_wake.tcl | wake.dat | `wrdata wake.dat v(en) v(vout) v(ready) iin` with `let iin = -i(VSOURCE)` so that iin is positive into the macro | t_wake_us, ready_margin_us, iin_peak_ma |
| post_step.tcl STEP_TIME | step.dat | `wrdata step.dat v(vout)` | undershoot_mv |
| post_loop.tcl LOAD_COUNT | loop_1.dat to loop_N.dat | `wrdata loop_K.dat loop_gain ab_ratio` with both vectors complex | pm_deg, ugf_khz, ab_ratio_dc, ab_ratio_ugf for each load, in load order |

The loop gain must be positive real at low frequency under negative feedback. ab_ratio is the return ratio of the adaptive path broken at the sense_ab drain. STEP_TIME accepts SPICE scale suffixes (20u). SIGNOFF_DIR names the run folder and post_wake.tcl also reads SIGNOFF_VLOGIC.

A figure that cannot be measured is printed as `NAME = failed`. A missing, empty or garbled file, a ragged row, an absent column or a scale that is not strictly increasing makes the script print one line starting with `Error:` and exit with status 1, and no figure is printed.

## Failures met

Without `wr_singlescale`, ngspice writes the scale in front of every vector (`time v(en) time v(vout)`), and an AC scale twice more. The reader refuses any repeated column name other than the pair of a complex vector, so such a file fails instead of being read with shifted columns.

Tcl's `string is double` accepts `nan`, `inf` and hexadecimal text such as `0x10`, so a corrupted field could have been read as a number. Each data line is first checked for characters other than digits, signs, points, `e` and blanks.

The test deck first computed its capacitors as `{1/(2*pi*1k*100)}`, and ngspice stopped with "Undefined parameter [pi]" because no compatibility mode is selected. The values are now written as numbers.

Tcl's `exec` appends "child process exited abnormally" to the output of a child that exits non-zero, which hid the `Error:` line from an exact match. The tests read the post scripts through a pipe and take the exit status from `close`.
