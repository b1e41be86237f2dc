# Hand-written VCD texts with known answers for the VCD reader's tests and
# the logic bench's signal tests. Each test file writes the ones it reads
# into its scratch folder with tcltest's makeFile, so no VCD file is kept
# in the repository.

# ref_d toggles every 4 ns from 4 ns, with a fall through x at 8 ns; rst_d
# rises at 10 ns; reg_write is high from 14 to 28.005 ns; reg_ready falls
# at 20.005 ns and rises at 44.005 ns, when {band1 band0} goes from 1 to 2;
# vc_hold is a real signal, which the reader skips.
set vcd_cases [dict create]

dict set vcd_cases logic_port.vcd {$timescale 1 fs $end
$var wire 1 ! ref_d $end
$var wire 1 " rst_d $end
$var wire 1 # reg_write $end
$var wire 1 $ reg_ready $end
$var wire 1 % band1 $end
$var wire 1 & band0 $end
$var real 1 ' vc_hold $end
$enddefinitions $end
$dumpvars
0!
0"
0#
1$
0%
1&
r0 '
$end
#4000000
1!
#8000000
x!
#8000100
0!
#10000000
1"
#12000000
1!
#14000000
1#
#16000000
0!
#20000000
1!
#20005000
0$
#24000000
0!
#28000000
1!
#28005000
0#
#32000000
0!
#36000000
1!
#40000000
0!
#44000000
1!
#44005000
1$
1%
0&
r1.8 '
#48000000
0!
#52000000
1!
#56000000
0!
#60000000
1!
}

# time goes from 10 back to 5
dict set vcd_cases vcd_backwards.vcd {$timescale 1 fs $end
$var wire 1 ! a $end
$enddefinitions $end
#10
1!
#5
0!
}

# line 6 is not VCD
dict set vcd_cases vcd_garbled.vcd {$timescale 1 fs $end
$var wire 1 ! a $end
$enddefinitions $end
#10
1!
hello
}

# no $timescale
dict set vcd_cases vcd_no_timescale.vcd {$var wire 1 ! a $end
$enddefinitions $end
#10
1!
}

# the only signal is real
dict set vcd_cases vcd_real_only.vcd {$timescale 1 fs $end
$var real 1 ! a $end
$enddefinitions $end
#10
r1.8 !
}

# a 4-bit vector
dict set vcd_cases vcd_wide.vcd {$timescale 1 fs $end
$var wire 4 ! a $end
$enddefinitions $end
#10
b0101 !
}
