* psrr_chopped: line step with the chopper running, and the same step held (line_step.py)
* ------------------------------------------------------------------------------------------------
* psrr_chopped.sp: VIN step response, chopper running and held
* ------------------------------------------------------------------------------------------------
* The waveforms go to psrr_chopped_run.raw and psrr_chopped_held.raw in the run's folder;
* benches/line_step.py reads the settled shift and the area from them.
.param vin0=0 vin1={vdd - 0.05} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=2.5u il0=0 il1=0 tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
* VIN 50 mV up to vdd over 5.5-6.5 us: 2 uA into Cc, so the amplifier stays linear
.param tls=5.5u dls=0.05 tle=1u
* Gear and the default solver, as the header sets them. Trapezoidal integration read 50.14
* against 50.56 dB at tt, 3.6 V; KLU read the same at tt in 821 CPU-s against 950, but in the
* clean-clone CI of 12e7b68 the chopped run at slow_cold, 3.6 V stopped 0.23 us after the VIN
* step (time step too small at vin, 6.73 us) where the default solver runs through.
.control
set num_threads=1
save v(vout) v(vin)

* chopper running from 2.5 us, 3 us before the step. VOUT still settles from the ramp then,
* which reads the PSRR up to 1 dB low; a clock from 4 us stopped at slow_cold, 3.6 V.
tran 1n 9.5u 0 5n
write psrr_chopped_run.raw

* the same with CLK held low, its source from 1 s so that it sets no time-step breakpoints;
* reset drops the save list, so it is given again
alterparam ckhi = 0
alterparam tck = 1
reset
save v(vout) v(vin)
tran 1n 9.5u 0 5n
write psrr_chopped_held.raw
.endc
.end
