# sram_row: row_front, 16 bitcells and row_back under the kit's logic rules

drc off
snap internal
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout/placement.tcl]

# front circuit, one column a gate net: name type w l drain gate source.
# The columns follow the signal, so each net's tracks stay short.
set front {
  {Mupp1 p 0.84 0.15 up dec_b vddr}      {Mupn1 n 0.84 0.15 up dec_b upmid}
  {Mupp2 p 0.84 0.15 up vsvf vddr}       {Mupn2 n 0.84 0.15 upmid vsvf vss}
  {Mlsp1 p 1.68 0.15 lsmid up vddh}      {Mlsn1 n 0.84 0.15 ls up vss}
  {Mlsp2 p 1.68 0.15 ls hgb lsmid}       {Mlsn2 n 0.84 0.15 ls hgb vss}
  {Mlbp p 0.84 0.15 lsb ls vddr}         {Mlbn n 0.42 0.15 lsb ls vss}
  {}                                     {Mvsw l 2 0.15 vcell ls vddl}
  {Mhgp2 p 0.84 0.15 hg lsb vddh}        {Mhgn2 n 1.68 0.15 hgmid lsb vss}
  {Mhgp1 p 0.84 0.15 hg up vddh}         {Mhgn1 n 1.68 0.15 hg up hgmid}
  {Mhbp p 0.84 0.15 hgb hg vddr}         {Mhbn n 0.42 0.15 hgb hg vss}
  {Mvsp p 0.84 0.15 vsel hg vddr}        {Mvsn n 0.42 0.15 vsel hg vss}
  {Mhdr0 h 2 0.15 vcell hg vddh}         {}
  {Mhdr1 h 2 0.15 vcell hg vddh}         {}
  {Mhdr2 h 2 0.15 vcell hg vddh}         {}
  {Mhdr3 h 2 0.15 vcell hg vddh}         {}
  {Mhdr4 h 2 0.15 vcell hg vddh}         {}
  {Mhdr5 h 2 0.15 vcell hg vddh}         {}
  {Mhdr6 h 2 0.15 vcell hg vddh}         {}
  {Mselp p 0.84 0.15 sel dec_b vddr}     {Mseln n 0.42 0.15 sel dec_b vss}
  {Mwbp1 p 0.84 0.15 wlb sel vddh}       {Mwbn1 n 0.84 0.15 wlb sel wbmid}
  {Mwbp2 p 0.84 0.15 wlb vwf vddh}       {Mwbn2 n 0.84 0.15 wbmid vwf vss}
  {Mwlp p 2 0.15 wl wlb vcell}           {Mwln n 1 0.15 wl wlb vss}
}

# back circuit in one line, mirrored about the well edge so that each stage
# of the detector sits next to the stages it joins. The stages after the
# detector take their gate on top: the long devices keep their sources and
# drains on top too, and the last stage turns them down, so det, del1 and
# del2 are each a single track.
set back {
  {Msp p 0.42 0.5 vsvf wl vddh}
  {Mfp p 3.36 0.15 vwf del2 vddr above below}
  {Md2p p 0.84 0.15 del2 del1 vddh}
  {Md1p h 1.68 0.15 del1 det vddr}
  {Mdp p 4 0.15 det vcell vddh}
  {Mdn n 0.84 0.5 det vsel vss}
  {Mcap n 2 4 vss del1 vss}
  {Md1n n 0.42 0.15 del1 det vss}
  {Md2n n 1.26 0.15 del2 del1 vss}
  {Mfn n 0.84 0.15 vwf del2 vss above below}
  {Msn n 1.68 0.15 vsvf wl vss}
  {Mwla n 1 0.15 wla wl vss}
}

# bitcell, two inverters stacked with their access devices beside them
set cell {
  {Mpul p 0.42 0.15 q qb vcell}          {Mpdl n 0.64 0.3 q qb vss}
  {}                                     {Mpgl n 0.42 0.5 bl wl q}
  {Mpur p 0.42 0.15 qb q vcell}          {Mpdr n 0.64 0.3 qb q vss}
  {}                                     {Mpgr n 0.42 0.5 blb wl qb}
}

# Nets that run the whole row are met3 wires. Over the cells they lie where
# the cells' own tracks are not: ground under the cells, the wordline just
# above the access gates and VCELL over the pull-ups. The quiet VDDH wire
# then shields VCELL from the feedback wires, which are 3 um apart above
# the cells because met3 sidewalls couple strongly. VDDR runs at the least
# met3 spacing below VDDH, so that it couples to VDDH, which decouples it,
# and adds little to VCELL or the select wire. A trial draw of the cell
# gives its heights first.
set ::row_y [dict create vss 0 wl 0 vcell 0 vddh 0 vddr 0 vsel 0 vwf 0 vsvf 0]
draw_block sram_row_trial $cell vcell 0 0 wl
set heights $::levels(sram_row_trial)
set top [expr {[dict get $heights height] + 0.6}]
set ::row_y [dict create \
    vss [expr {[dict get $heights bottom] - 0.6}] \
    wl [expr {[dict get $heights middle] - 0.35}] \
    vcell [expr {[dict get $heights pdiff] - 0.4}] \
    vddr [expr {$top - 0.7}] \
    vddh $top vsel [expr {$top + 3}] vwf [expr {$top + 6}] vsvf [expr {$top + 9}]]

draw_block sram_row_front $front vddh 0 1.6
draw_line_block sram_row_back $back 1.6
draw_block sram_row_cell $cell vcell 0 0 wl

# row
load sram_row
set x 0
place sram_row_front xfront x
for {set c 0} {$c < 16} {incr c} {
  place sram_row_cell xcell$c x
}
place sram_row_back xback x
set row_width $x
row_wires $row_width
set row_height [tcl::mathfunc::max {*}[lmap def {sram_row_front sram_row_cell sram_row_back} {set ::height($def)}] [expr {[dict get $::row_y vsvf] + 0.2}]]

# ports and probe labels
set ports {dec_b}
for {set c 0} {$c < 16} {incr c} { lappend ports bl$c blb$c }
lappend ports wla vddh vddr vddl vss
set index 1
foreach name $ports {
  label_net $name [port_location $name] $index
  incr index
}
label_net wl [wire_location wl [expr {$::wire_end(wl) - 0.8}]] 0
label_net vcell [wire_location vcell [expr {$::wire_end(vcell) - 0.8}]] 0

drc style drc(full)
drc euclidean on
file mkdir [file join $root build/gds]
gds write [file join $root build/gds/sram_row.gds]
puts "sram_row: [format %.2f $row_width] x [format %.2f $row_height] um"
quit -noprompt
