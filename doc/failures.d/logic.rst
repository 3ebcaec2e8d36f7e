Control logic
-------------

Override release jumped the code to zero
----------------------------------------
The first DUTY_OVR crossing copied the written code into the SAR domain on
every write, also on the write that clears the enable bit. The SAR keeps
taking its override code for two more clocks while its own synchroniser
drops, so a release written as 0x00 set the edge array to code 0 before
tracking resumed from there. The logic bench's ``duty_override`` case saw
code 8 forty SAR clocks after release, where tracking from the override
code 20 should have climbed. The SAR-domain copy now takes the code only
when the enable bit is written set, so a release keeps the last override
code. The figures come from the cocotb bench with the sampled model.

Outputs one cycle behind the status flags
-----------------------------------------
The block enables, psel, start and ready are decoded from the state and
registered, so they follow a state change by one reference cycle, while
lock, lol and cal_fail are set with the state. The first cases read ready
and pump_en on the cycle that lol or cal_fail rose and failed. The outputs
stay registered so that none can glitch, and the cases now wait two cycles
before they check a decoded output.

Watchdog edge count in the bench
--------------------------------
In lock the fbclk edge that meets the last reference edge arrives within
picoseconds of it. The first stopped-reference case counted that edge, so it
reported nine edges where the watchdog acts on the eighth edge without a
reference edge. The case now counts only edges more than a quarter period
after the last reference edge and reads eight. At ff the refstop bench
finds only five fbclk edges after the reference stops, so on transistors
the watchdog would not act there. That row stands open in the pending list.

Icarus and the state type
-------------------------
Icarus 13 refused ``state <= ctrl_auto_relock ? BAND : LOST`` even with
casts, as it did in the duty SAR, so both places use if and else.

Model interface and the counter start
-------------------------------------
The sampled loop has no counter start. The plant therefore builds a new
loop when start rises, from the old loop's filter and regulator voltages,
with its first fbclk edge N ring cycles after the reference edge that
raised start, and drops fbclk edges while start is low. A ring more than
twice as fast as N fref would put that first edge inside the cycle that was
already played, so the plant clamps it to the start of the next cycle. The
typical bench input never reaches that case.
