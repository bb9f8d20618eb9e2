Sequencer drive testbench

.include $ROOT/benches/include/sequencer_drive.spice

* Supplies
Vvddd VDDD 0 {vddd}
Vvdd VDD 0 {vdd}
* The drive runs from VDDD alone. VDD only carries a light load here, because every deck must be fed from {vdd}.
Rvdd_load VDD 0 1meg

* Release reset after 200 ns
Vrst_n rst_n_source 0 PWL(0 0 200n 0 205n {vddd})
Rrst_n rst_n_source RST_N 1k
Crst_n RST_N 0 10f

* Start once at 1 us, then again mid-frame at 30 us
Vstart start_source 0 PWL(0 0 1u 0 1.005u {vddd} 1.2u {vddd} 1.205u 0 30u 0 30.005u {vddd} 30.2u {vddd} 30.205u 0)
Rstart start_source START 1k
Cstart START 0 10f

* Set EXPOSE to 25 for START, then to 1 at 10 us, which only frame 1 takes
Vexpose4 expose4_source 0 PWL(0 {vddd} 10u {vddd} 10.005u 0)
Rexpose4 expose4_source EXPOSE4 1k
Cexpose4 EXPOSE4 0 10f
Vexpose3 expose3_source 0 PWL(0 {vddd} 10u {vddd} 10.005u 0)
Rexpose3 expose3_source EXPOSE3 1k
Cexpose3 EXPOSE3 0 10f
Vexpose2 EXPOSE2 0 0
Vexpose1 EXPOSE1 0 0
Vexpose0 EXPOSE0 0 {vddd}

* Device under test
Xdrive RST_N START EXPOSE4 EXPOSE3 EXPOSE2 EXPOSE1 EXPOSE0 VDDD 0
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15
+ RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
+ SAMPLE XFER SELBD STROBE VALID ROW0 ROW1 ROW2 ROW3
+ sequencer_drive vddd={vddd}

* Load each output
Cselb0 SELB0 0 10f
Cselb1 SELB1 0 10f
Cselb2 SELB2 0 10f
Cselb3 SELB3 0 10f
Cselb4 SELB4 0 10f
Cselb5 SELB5 0 10f
Cselb6 SELB6 0 10f
Cselb7 SELB7 0 10f
Cselb8 SELB8 0 10f
Cselb9 SELB9 0 10f
Cselb10 SELB10 0 10f
Cselb11 SELB11 0 10f
Cselb12 SELB12 0 10f
Cselb13 SELB13 0 10f
Cselb14 SELB14 0 10f
Cselb15 SELB15 0 10f
Crst0 RST0 0 10f
Crst1 RST1 0 10f
Crst2 RST2 0 10f
Crst3 RST3 0 10f
Crst4 RST4 0 10f
Crst5 RST5 0 10f
Crst6 RST6 0 10f
Crst7 RST7 0 10f
Crst8 RST8 0 10f
Crst9 RST9 0 10f
Crst10 RST10 0 10f
Crst11 RST11 0 10f
Crst12 RST12 0 10f
Crst13 RST13 0 10f
Crst14 RST14 0 10f
Crst15 RST15 0 10f
Csample SAMPLE 0 10f
Cxfer XFER 0 10f
Cselbd SELBD 0 10f
Cstrobe STROBE 0 10f
Cvalid VALID 0 10f
Crow0 ROW0 0 10f
Crow1 ROW1 0 10f
Crow2 ROW2 0 10f
Crow3 ROW3 0 10f

.control
set noaskquit
tran 2n 57.2u
echo "sequencer_drive: transient done"

* Resample on the transient step
linearize v(VDDD) v(SELB0) v(SELB1) v(SELB14) v(RST0) v(RST1) v(SAMPLE) v(XFER) v(SELBD) v(STROBE) v(VALID) v(ROW0) v(ROW1) v(ROW2) v(ROW3)
let step = 2n
let vhalf = mean(v(VDDD)) / 2
let mismatches = 0
let points = 0

* Check reset and the wait for start
compose hold_times values 100n 500n 900n
let n = 0
while n lt length(hold_times)
  let i = floor(hold_times[n] / step + 0.5)
  let bad = (v(RST0)[i] lt vhalf) + (v(RST1)[i] lt vhalf) + (v(SELB0)[i] lt vhalf) + (v(SELB1)[i] lt vhalf)
  let bad = bad + (v(SAMPLE)[i] lt vhalf) + (v(XFER)[i] gt vhalf) + (v(STROBE)[i] gt vhalf) + (v(VALID)[i] gt vhalf)
  let bad = bad + (v(SELBD)[i] gt vhalf)
  if bad gt 0
    echo "mismatch before start at sample $&n"
  end
  let mismatches = mismatches + bad
  let points = points + 1
  let n = n + 1
end

* Check rows 0, 1 and 14 and two idle slots of frame 0, then rows 0 and 1 of frame 1
* Clock 0 of frame 0 starts on the first rising clock edge after START, at 1.05 us. Slot 14 holds the second START pulse.
* Frame 0 runs at E = 25, so rows 0 and 1 stay in reset from START to their held releases and no read is valid.
* Frame 1 runs at E = 1: row 1 gets its shutter in slot 0 and its read is valid, while row 0 was last released
* 25 slots before its read and is not. A shutter of row 0 in slot 25 of frame 0 would show EXPOSE taken mid-frame.
let first_edge = 1.05u
let period = 100n
compose frames values 0 0 0 0 0 1 1
compose slots values 0 1 14 20 25 0 1
let n = 0
while n lt length(slots)
  let frame = frames[n]
  let slot = slots[n]
  let reading = slot lt 16
  let clock = 0
  while clock lt 20
    let i = floor((first_edge + (frame*520 + slot*20 + clock + 0.5)*period) / step + 0.5)
    let expect_sample = 1 - reading*(clock ge 8)
    let expect_xfer = reading*(clock ge 8)
    let expect_strobe = reading*((clock eq 17) + (clock eq 18))
    let expect_row = reading*slot
    let expect_rst0 = (frame eq 0)*(slot eq 0) + (frame eq 1)*(slot eq 0)*(clock ge 9) + (slot eq 1)*(clock lt 12)
    let expect_rst1 = (frame eq 0)*((slot eq 0) + (slot eq 1))
    let expect_rst1 = expect_rst1 + (frame eq 1)*((slot eq 0)*(clock ge 9)*(clock lt 12) + (slot eq 1)*(clock ge 9))
    let expect_valid = (frame eq 1)*(slot eq 1)
    let got_row = (v(ROW0)[i] gt vhalf) + 2*(v(ROW1)[i] gt vhalf) + 4*(v(ROW2)[i] gt vhalf) + 8*(v(ROW3)[i] gt vhalf)
    let bad = ((v(SELB0)[i] gt vhalf) ne (slot ne 0)) + ((v(SELB1)[i] gt vhalf) ne (slot ne 1))
    let bad = bad + ((v(SELB14)[i] gt vhalf) ne (slot ne 14))
    let bad = bad + ((v(RST0)[i] gt vhalf) ne expect_rst0) + ((v(RST1)[i] gt vhalf) ne expect_rst1)
    let bad = bad + ((v(SAMPLE)[i] gt vhalf) ne expect_sample) + ((v(XFER)[i] gt vhalf) ne expect_xfer)
    let bad = bad + ((v(STROBE)[i] gt vhalf) ne expect_strobe) + ((v(VALID)[i] gt vhalf) ne expect_valid) + (got_row ne expect_row)
    let bad = bad + ((v(SELBD)[i] gt vhalf) ne reading)
    if bad gt 0
      echo "mismatch in frame $&frame slot $&slot clock $&clock"
    end
    let mismatches = mismatches + bad
    let points = points + 1
    let clock = clock + 1
  end
  echo "sequencer_drive: frame $&frame slot $&slot checked"
  let n = n + 1
end

* Report
let seq_ok = (mismatches eq 0) * (points eq 143)
echo "sequencer_drive: $&points sample points, $&mismatches mismatches"
print seq_ok
.endc

.end
