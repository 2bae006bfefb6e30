# Front end abstract

# pin direction and use
# Magic takes VDD and VSS for supplies by their names only, so every pin is set here.
set pins {
    BRP {input analog}      BRN {input analog}      OUT {output analog}     IREF {input analog}
    VMID {input analog}     VREFH {input analog}    VREFL {input analog}
    D5 {input signal}       D4 {input signal}       D3 {input signal}       D2 {input signal}
    D1 {input signal}       D0 {input signal}       HALF {input signal}     TRIM {input signal}
    STROBE {input signal}   PD {input signal}       CHOPCLK {input signal}  DECISION {output signal}
    VDD {inout power}       VDDL {inout power}      VSS {inout ground}
}

# read the macro as drawn
gds readonly true
gds read $::env(MACRO_GDS)
load front_end
select top cell

# set every port, and stop on a port that the table does not name
set seen {}
set index [port first]
while {$index != -1} {
    set name [port $index name]
    if {![dict exists $pins $name]} {
        puts stderr "front_end_lef: no direction for port $name"
        exit 1
    }
    lassign [dict get $pins $name] direction use
    port $index class $direction
    port $index use $use
    lappend seen $name
    set index [port $index next]
}

# stop on a pin of the table that the layout lacks
dict for {name setting} $pins {
    if {[lsearch -exact $seen $name] < 0} {
        puts stderr "front_end_lef: no port $name in the layout"
        exit 1
    }
}

lef write $::env(MACRO_LEF) -hide
quit -noprompt
