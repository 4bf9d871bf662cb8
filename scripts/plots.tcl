#!/usr/bin/env tclsh
# Datasheet curves from the run folders of a signoff run, drawn with gnuplot

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts nf.tcl]

set corners {tt ss_hot ss_cold ff_cold ff_cold_high}
set colours {#1f4e9a #c03030 #e08020 #208040 #7030a0}

proc fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

proc usage {} {
    fail "usage: plots.tcl RUN_FOLDER OUT_FOLDER (RUN_FOLDER is build/signoff/NAME of a signoff run)"
}

# run folder of one bench at one corner, with an optional 'at' suffix
proc run_folder {run bench corner {suffix ""}} {
    set folder [file join $run spec $bench $corner$suffix]
    if {![file isdirectory $folder]} {
        fail "no run folder $folder"
    }
    return $folder
}

# run folder of a bench at a corner in low gain, 2 nH wire
proc low_gain_folder {run bench corner} {
    return [run_folder $run $bench $corner _gain_lo_1]
}

proc need_file {path} {
    if {![file readable $path] || [file size $path] == 0} {
        fail "missing or empty $path"
    }
    return $path
}

# "name = value" lines of a post script's log
proc read_figures {path} {
    set figures [dict create]
    set handle [open [need_file $path]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

# the .temp line that signoff wrote into the run's deck
proc run_temperature {deck} {
    set handle [open [need_file $deck]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp] || ![string is double -strict $temp]} {
        fail "no .temp line in $deck"
    }
    return $temp
}

proc gnuplot {script} {
    if {[catch {exec -ignorestderr gnuplot << $script} message]} {
        fail "gnuplot: $message"
    }
}

proc header {png title xlabel ylabel} {
    return "set terminal pngcairo size 640,400 font 'sans,10' noenhanced
set output '$png'
set title '$title'
set xlabel '$xlabel'
set ylabel '$ylabel'
set grid
set key bottom right
"
}

lassign $argv run out
if {$run eq "" || $out eq ""} usage
set run [file normalize $run]
file mkdir $out
set out [file normalize $out]
set band "set object 1 rect from 3.1,graph 0 to 4.8,graph 1 fc rgb '#eeeeee' fs solid noborder behind\n"

# S21 and S11 over frequency, high gain solid and low gain dashed
foreach {name column ylabel limit} {s21 2 {|S21| (dB)} 7 s11 4 {|S11| (dB)} -8} {
    set lines {}
    foreach corner $corners colour $colours {
        set data [need_file [file join [run_folder $run sp $corner] sp_curves.dat]]
        lappend lines "'$data' using (\$1/1e9):$column with lines lw 2 lc rgb '$colour' title '$corner'"
        set data [need_file [file join [low_gain_folder $run sp $corner] sp_curves.dat]]
        lappend lines "'$data' using (\$1/1e9):$column with lines lw 2 dt 2 lc rgb '$colour' notitle"
    }
    set script [header [file join $out $name.png] "$ylabel, 2 nH wire, extracted core (dashed: low gain)" \
        {frequency (GHz)} $ylabel]
    append script $band "set arrow from 3.1,$limit to 4.8,$limit nohead dt 2 lw 2 lc rgb 'black'\n"
    append script "set xrange \[0:10\]\nplot [join $lines {, }]\n"
    gnuplot $script
}

# noise figure over the band, from the noise bench's input-referred spectrum
set lines {}
foreach corner $corners colour $colours {
    foreach mode {high low} {
        if {$mode eq "high"} {
            set folder [run_folder $run noise $corner]
        } else {
            set folder [low_gain_folder $run noise $corner]
        }
        set temp [run_temperature [file join $folder run.sp]]
        if {[catch {nf::read_noise [need_file [file join $folder noise.dat]]} points]} {
            fail $points
        }
        set data [file join $out nf_${corner}_$mode.dat]
        set handle [open $data w]
        foreach point $points {
            lassign $point frequency density
            puts $handle "[expr {$frequency / 1e9}] [nf::figure_db $density 50.0 [expr {$temp + 273.15}]]"
        }
        close $handle
        if {$mode eq "high"} {
            lappend lines "'$data' using 1:2 with linespoints lw 2 pt 7 ps 0.5 lc rgb '$colour' title '$corner'"
        } else {
            lappend lines "'$data' using 1:2 with linespoints lw 2 dt 2 pt 6 ps 0.5 lc rgb '$colour' notitle"
        }
    }
}
set script [header [file join $out nf.png] {Noise figure, extracted core (dashed: low gain)} {frequency (GHz)} {NF (dB)}]
append script "set key bottom right\nset yrange \[0:6.5\]\n"
append script "set arrow from 3.1,6 to 4.8,6 nohead dt 2 lw 2 lc rgb 'black'\nplot [join $lines {, }]\n"
gnuplot $script
foreach corner $corners {
    file delete [file join $out nf_${corner}_high.dat] [file join $out nf_${corner}_low.dat]
}

# inferred gain against S21 at 4 GHz
set data [file join $out infer.dat]
set handle [open $data w]
set index 0
foreach corner $corners {
    set figures [read_figures [file join [run_folder $run infer $corner] post.log]]
    foreach name {s21_4g_db gain_inferred_db s21_lo_4g_db gain_lo_inferred_db} {
        if {![dict exists $figures $name]} {
            fail "no $name in the infer post log of $corner"
        }
    }
    puts $handle "$index $corner [dict get $figures s21_4g_db] [dict get $figures gain_inferred_db]\
        [dict get $figures s21_lo_4g_db] [dict get $figures gain_lo_inferred_db]"
    incr index
}
close $handle
set script [header [file join $out infer.png] {Inferred gain and S21 at 4 GHz, extracted core} \
    {corner} {gain (dB)}]
append script "set key top left\nset yrange \[0:25\]\nset xrange \[-0.5:4.5\]\nset style fill solid 0.8\nset boxwidth 0.18\n"
append script "plot '$data' using 1:(0):xtic(2) with points ps 0 notitle, "
append script "'$data' using (\$1-0.27):3 with boxes lc rgb '#1f4e9a' title 'S21 (-40 dBm probe tone)', "
append script "'$data' using (\$1-0.09):4 with boxes lc rgb '#e08020' title 'inferred (-25 dBm tone)', "
append script "'$data' using (\$1+0.09):5 with boxes lc rgb '#7fa6d9' title 'S21, low gain', "
append script "'$data' using (\$1+0.27):6 with boxes lc rgb '#f0c080' title 'inferred, low gain'\n"
gnuplot $script
file delete $data

# start-up after a fast supply ramp, VDDD on time
set data [need_file [file join [run_folder $run startup tt _tramp_1e-07_vddd_delay_0] startup.dat]]
set script [header [file join $out startup.png] {Start-up at tt, 100 ns VDDA ramp, extracted core} \
    {time (us)} {current (mA)}]
append script "set key bottom right\nset y2label 'VDDA (V)'\nset y2tics\nset ytics nomirror\n"
append script "plot '$data' using (\$1*1e6):(\$4*1e3) with lines lw 2 lc rgb '#1f4e9a' title 'stage 1', "
append script "'$data' using (\$1*1e6):(\$6*1e3) with lines lw 2 lc rgb '#c03030' title 'stage 2', "
append script "'$data' using (\$1*1e6):2 axes x1y2 with lines lw 1 dt 2 lc rgb 'black' title 'VDDA'\n"
gnuplot $script

puts "plots.tcl: wrote s21.png s11.png nf.png infer.png startup.png in $out"
