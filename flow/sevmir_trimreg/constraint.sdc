# sevmir_trimreg: shift register on SCK, trim latch on LOAD

current_design sevmir_trimreg

set period 100.0

# clocks
create_clock -name sck -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports sck]

# LOAD is declared as a clock of SCK's period and waveform, so the path from the shift register
# into the latch is timed over one full SCK period, the least time that LOAD may rise after SCK.
create_clock -name load -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports load]

# drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# serial inputs
# SDI changes within 20 ns after SCK falls. RSTN is released under the same rule, so the
# recovery and removal checks of both registers are timed against SCK.
set_input_delay -clock sck -clock_fall -max 20 [get_ports {sdi rstn}]
set_input_delay -clock sck -clock_fall -min 0 [get_ports {sdi rstn}]

# TRIM[5:0] set the DAC's code and are static between loads, so they carry no output delay.
