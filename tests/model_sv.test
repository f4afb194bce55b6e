package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set model [file join $here .. model butwing.sv]
set work [file normalize [file join $here .. build tests model_sv]]
file mkdir $work

# the model with the bench's own testbench, and with the rules testbench
exec iverilog -g2012 -o [file join $work access.vvp] $model [file join $here .. model access_tb.sv]
exec iverilog -g2012 -o [file join $work rules.vvp] $model [file join $cases model_rules_tb.sv]

proc simulate {build table} {
    global work
    set code [catch {exec vvp -n [file join $work $build.vvp] +butwing_table=$table 2>@1} output]
    return $output
}

proc figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# round figures: bitline 0.05 + 20 fF * (1.8 - 0.8) V / 100 uA = 0.25 ns, then sense 0.15,
# enable 0.1 and the latch 0.12 rising or 0.1 falling
test model-sv-access {read access of each polarity from the table's equation} -body {
    set output [simulate access [file join $cases model_table_good.txt]]
    list [figure $output model_access_one_ns] [figure $output model_access_zero_ns] \
        [figure $output model_write_ns] [figure $output model_clk_to_q_ns] [figure $output model_errors]
} -result {0.620000 0.600000 0.200000 1.220000 0}

test model-sv-rules {X on violations and unknown controls, Q holding, WE priority, write_done} -body {
    figure [simulate rules [file join $cases model_table_good.txt]] model_rule_errors
} -result 0

test model-sv-no-table {no table named stops the model} -body {
    set code [catch {exec vvp -n [file join $work access.vvp] 2>@1} output]
    list $code [regexp {FATAL.*no corner table, give \+butwing_table=PATH} $output]
} -result {1 1}

test model-sv-missing-file {a table that is not there stops the model} -body {
    regexp {FATAL.*cannot open corner table .*no_such_table.txt} [simulate access [file join $cases no_such_table.txt]]
} -result 1

test model-sv-missing-parameter {a table without hold_ns stops the model} -body {
    regexp {FATAL.*model_table_missing.txt has no hold_ns} [simulate access [file join $cases model_table_missing.txt]]
} -result 1

test model-sv-garbled {a line with more than a name and a value stops the model} -body {
    regexp {FATAL.*model_table_garbled.txt line 10 is not 'name value': sense_ns 0.15 ns} [simulate access [file join $cases model_table_garbled.txt]]
} -result 1

test model-sv-unknown {a parameter the model does not know stops the model} -body {
    regexp {FATAL.*model_table_unknown.txt line 11 has unknown parameter enable_time} [simulate access [file join $cases model_table_unknown.txt]]
} -result 1

cleanupTests
