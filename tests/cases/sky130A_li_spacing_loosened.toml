# PLANTED FAULT -- test input, not a rule table to build with.
# A copy of rules/sky130A.toml with li.3 (li1 spacing) loosened from 170 to 140 nm, below the kit rule
# (sky130A.tech:4435). tests/run_rule_cases.py checks that this file is the kit table with exactly that
# change (regenerate: python3 tests/run_rule_cases.py --regen-loosened), and that our checker with it
# passes an li1 pair at 140 nm which Magic DRC flags as li.3.
# Drawn GDS geometry of the sky130A rules orslice needs. Schema: rules/README.md.
# Transcribed from $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (magic tech "version 1.0.493").
# source = "sky130A.tech:<line>" is the 1-based line where the rule statement starts
# (multi-line statements continue with a backslash; the number may sit on a continuation line).
# Units: nm, nm2. Unrelaxed values (no areaid.sc relaxations).

# Manufacturing grid: every drawn coordinate a multiple of it (Magic "gridlimit 5"; the KLayout deck's
# offgrid group checks the same 0.005 um).
[grid]
nm = 5
source = "sky130A.tech:699"

# ---------------------------------------------------------------- layers
# (cifoutput "style gdsii"; source = the drawing `calma` line)

[layer.nwell]
gds = [64, 20]
source = "sky130A.tech:765"

[layer.diff]
gds = [65, 20]
source = "sky130A.tech:798"

[layer.tap]
gds = [65, 44]
source = "sky130A.tech:814"

[layer.poly]
gds = [66, 20]
source = "sky130A.tech:1044"

[layer.npc]
gds = [95, 20]
source = "sky130A.tech:1132"

[layer.licon1]
gds = [66, 44]
source = "sky130A.tech:1092"

[layer.li1]
gds = [67, 20]
label = [67, 5]    # LITXT  sky130A.tech:1176
pin = [67, 16]     # LIPIN  sky130A.tech:1180
source = "sky130A.tech:1172"

[layer.mcon]
gds = [67, 44]
source = "sky130A.tech:1195"

[layer.met1]
gds = [68, 20]
label = [68, 5]    # MET1TXT sky130A.tech:1205
pin = [68, 16]     # MET1PIN sky130A.tech:1209
source = "sky130A.tech:1201"

[layer.via]
gds = [68, 44]
source = "sky130A.tech:1224"

[layer.met2]
gds = [69, 20]
label = [69, 5]    # MET2TXT sky130A.tech:1235
pin = [69, 16]     # MET2PIN sky130A.tech:1239
source = "sky130A.tech:1231"

[layer.nsdm]
gds = [93, 44]
source = "sky130A.tech:864"

[layer.psdm]
gds = [94, 20]
source = "sky130A.tech:853"

[layer.hvtp]
gds = [78, 44]
source = "sky130A.tech:919"

[layer.lvtn]
gds = [125, 44]
source = "sky130A.tech:894"

# ---------------------------------------------------------------- diff / tap

[[rule]]
id = "difftap.1/diff"
kind = "width"
layer = "diff"
nm = 150
source = "sky130A.tech:4105"

[[rule]]
id = "difftap.1/tap"
kind = "width"
layer = "tap"
nm = 150
source = "sky130A.tech:4105"
note = "Same Magic statement as difftap.1/diff: its type list includes *nsd and *psd (taps)."

[[rule]]
id = "difftap.3/diff"
kind = "spacing"
layer = "diff"
nm = 270
touching_illegal = false
source = "sky130A.tech:4116"

[[rule]]
id = "difftap.3/tap"
kind = "spacing"
layer = "tap"
nm = 270
touching_illegal = false
source = "sky130A.tech:4116"
note = "alldifflv includes *nsd,*psd, so the 270 spacing applies tap-to-tap as well."

[[rule]]
id = "difftap.3/tap-diff"
kind = "spacing"
layer = "tap"
other = "diff"
nm = 270
touching_illegal = false
source = "sky130A.tech:4116"
note = "Tap to diff 270 unless butted (touching_ok in Magic). A butted tap/diff junction is governed by nsd.5a/5b, psd.5a/5b (implant edge on the junction) and by edge rules at 4163-4170; butting tap length >= 290 (difftap.4, 4113)."

[[rule]]
id = "difftap.8"
kind = "enclosure"
layer = "nwell"
inner = "pdiff"
nm = 180
source = "sky130A.tech:4141"

[[rule]]
id = "difftap.9"
kind = "spacing"
layer = "ndiff"
other = "nwell"
nm = 340
touching_illegal = true
source = "sky130A.tech:4129"

[[rule]]
id = "difftap.10"
kind = "enclosure"
layer = "nwell"
inner = "ntap"
nm = 180
source = "sky130A.tech:4137"

[[rule]]
id = "difftap.11"
kind = "spacing"
layer = "ptap"
other = "nwell"
nm = 130
touching_illegal = true
source = "sky130A.tech:4133"

# ---------------------------------------------------------------- poly

[[rule]]
id = "poly.1a"
kind = "width"
layer = "poly"
nm = 150
source = "sky130A.tech:4216"

[[rule]]
id = "poly.1b"
kind = "width"
layer = "lvt_pgate"
nm = 350
source = "sky130A.tech:4653"
note = "Magic 'width pfetlvt 350': gate length of pfet_01v8_lvt (gate width = min(L, W), W >= 420 by difftap.2)."

[[rule]]
id = "difftap.2"
kind = "transistor_width"
layer = "gate"
nm = 420
source = "sky130A.tech:4643"
note = "Magic 'edge4way *poly allfetsstd 420 allfets': transistor W (gate extent along the poly) outside standard cells; 360 applies only under areaid.sc (4645)."

[[rule]]
id = "poly.2"
kind = "spacing"
layer = "poly"
nm = 210
touching_illegal = false
source = "sky130A.tech:4217"

[[rule]]
id = "poly.4"
kind = "spacing"
layer = "field_poly"
other = "diff"
nm = 75
touching_illegal = false
source = "sky130A.tech:4219"
note = "touching_illegal = false models corner_ok allfets: poly that touches diff/tap is where it leaves a gate (a poly edge butting diff without crossing it is never drawn by our PCells). Magic checks allpolynonfet (every poly not over diff, i.e. also the non-gate part of a gate-forming poly shape) against non-tap diffusion, 'corner_ok allfets' (the corner where the poly leaves a gate is exempt). Our field_poly is per shape; the checker should apply 75 to all poly outside gates, minus the gate-adjacent corner."

[[rule]]
id = "poly.5"
kind = "spacing"
layer = "field_poly"
other = "tap"
nm = 55
touching_illegal = false
source = "sky130A.tech:4655"
note = "touching_illegal = false models corner_ok allfets: poly that touches diff/tap is where it leaves a gate (a poly edge butting diff without crossing it is never drawn by our PCells). Not in the requested list; added because poly near taps is common in cells. Magic: allpolynonfet to *nsd (4655) / *psd (4657) 55."

[[rule]]
id = "poly.7"
kind = "extension"
layer = "diff"
past = "gate"
nm = 250
source = "sky130A.tech:4225"
note = "Magic 'overhang *ndiff nfet 250'; pdiff over pfet at 4228."

[[rule]]
id = "poly.8"
kind = "extension"
layer = "poly"
past = "gate"
nm = 130
source = "sky130A.tech:4230"

# ---------------------------------------------------------------- licon1

[[rule]]
id = "licon.1"
kind = "cut_size"
layer = "licon1"
nm = 170
source = "sky130A.tech:4314"
note = "Magic's licon contact types are drawn at real size here (width ndc/li 170, no conversion). Exact 170x170 cut from cifoutput 'squares-grid 0 170 170' at 1091."

[[rule]]
id = "licon.2"
kind = "spacing"
layer = "licon1"
nm = 170
touching_illegal = false
source = "sky130A.tech:4335"
note = "ndc-ndc 4335, pdc-pdc 4337, pdc-ndc 4333, pc-pc 4339, all 170 (drawn size, no conversion); cifoutput squares-grid spacing 170 at 1091."

[[rule]]
id = "licon.5a+5c"
kind = "enclosure"
layer = "diff"
inner = "diff_licon"
nm = 40
one_direction_nm = 60
source = "sky130A.tech:4361"
note = "licon.5a (40 all sides) at 4361 (pdiff 4363); licon.5c (60 'directional', one pair of opposite sides) at 4376 (pdiff 4378)."

[[rule]]
id = "licon.7"
kind = "enclosure"
layer = "tap"
inner = "tap_licon"
nm = 0
one_direction_nm = 120
source = "sky130A.tech:4386"
note = "Magic has only 'surround nsc/a *nsd 120 directional' (psc 4388): no all-sides tap margin beyond the cut lying inside tap (a tap contact type is tap in Magic). licon.5b: tap_licon to a butting diff >= 60 (4371/4373)."

[[rule]]
id = "licon.8+8a"
kind = "enclosure"
layer = "poly"
inner = "poly_licon"
nm = 50
one_direction_nm = 80
source = "sky130A.tech:4419"
note = "licon.8 50 all sides (4419); licon.8a 80 one direction (4421)."

[[rule]]
id = "licon.9/pdiff"
kind = "spacing"
layer = "poly_licon"
other = "pdiff"
nm = 235
touching_illegal = true
source = "sky130A.tech:4343"
note = "Not in the requested list; Magic rule 'pc allpdifflv 235' (licon.9 + psdm.5a), stricter than licon.14 190 for P+ diffusion."

[[rule]]
id = "licon.9/ptap"
kind = "spacing"
layer = "poly_licon"
other = "ptap"
nm = 235
touching_illegal = true
source = "sky130A.tech:4343"
note = "allpdifflv includes *psd (p taps)."

[[rule]]
id = "licon.11"
kind = "spacing"
layer = "diff_licon"
other = "gate"
nm = 55
touching_illegal = true
source = "sky130A.tech:4346"
note = "Unrelaxed: 55. The 50 at 4348 applies only to Magic's standard-cell FET types (areaid.sc)."

[[rule]]
id = "licon.14"
kind = "spacing"
layer = "poly_licon"
other = "diff"
nm = 190
touching_illegal = true
source = "sky130A.tech:4341"

[[rule]]
id = "licon.14/tap"
kind = "spacing"
layer = "poly_licon"
other = "tap"
nm = 190
touching_illegal = true
source = "sky130A.tech:4341"
note = "Magic's 'alldiff' includes taps (*nsd,*psd)."

[[rule]]
id = "licon.15"
kind = "enclosure"
layer = "npc"
inner = "poly_licon"
nm = 100
source = "sky130A.tech:1125"
note = "Not checked by Magic DRC; Magic generates NPC in cifoutput as pc cut 'grow 100'."

# ---------------------------------------------------------------- npc

[[rule]]
id = "npc.1"
kind = "width"
layer = "npc"
nm = 270
source = "sky130A.tech:1126"
note = "Not checked by Magic DRC; cifoutput NPC 'bridge 270 270' (also 1128) enforces it on generated NPC."

[[rule]]
id = "npc.2"
kind = "spacing"
layer = "npc"
nm = 270
touching_illegal = false
source = "sky130A.tech:1126"
note = "Not checked by Magic DRC; cifoutput NPC 'bridge 270 270' (also 1128)."

# ---------------------------------------------------------------- li1

[[rule]]
id = "li.1"
kind = "width"
layer = "li1"
nm = 170
source = "sky130A.tech:4432"

[[rule]]
id = "li.3"
kind = "spacing"
layer = "li1"
nm = 140
touching_illegal = false
source = "sky130A.tech:4435"

[[rule]]
id = "li.5"
kind = "enclosure"
layer = "li1"
inner = "licon1"
nm = 0
one_direction_nm = 80
source = "sky130A.tech:4450"
note = "Diffusion/tap contacts 80 directional at 4450; poly contact 'surround pc/li *li 80 directional' at 4447. All-sides 0 is implicit: Magic contact types include li (exact_overlap, 4424)."

[[rule]]
id = "li.6"
kind = "area"
layer = "li1"
nm2 = 56100
source = "sky130A.tech:4454"
note = "0.0561 um2."

# ---------------------------------------------------------------- mcon

[[rule]]
id = "ct.1"
kind = "cut_size"
layer = "mcon"
nm = 170
source = "sky130A.tech:4464"
note = "Drawn size in Magic (no conversion); cifoutput 'squares-grid 0 170 190' at 1194."

[[rule]]
id = "ct.2"
kind = "spacing"
layer = "mcon"
nm = 190
touching_illegal = false
source = "sky130A.tech:4465"
note = "Drawn value in Magic (no conversion)."

[[rule]]
id = "ct.4"
kind = "enclosure"
layer = "li1"
inner = "mcon"
nm = 0
source = "sky130A.tech:4467"
note = "Magic: 'exact_overlap mcon/li' -- the mcon contact type contains li; no margin."

# ---------------------------------------------------------------- met1

[[rule]]
id = "m1.1"
kind = "width"
layer = "met1"
nm = 140
source = "sky130A.tech:4473"

[[rule]]
id = "m1.2"
kind = "spacing"
layer = "met1"
nm = 140
touching_illegal = false
source = "sky130A.tech:4474"

[[rule]]
id = "m1.4+5"
kind = "enclosure"
layer = "met1"
inner = "mcon"
nm = 30
one_direction_nm = 60
source = "sky130A.tech:4477"
note = "m1.4 30 all sides (4477); m1.5 60 one direction (4479)."

[[rule]]
id = "m1.6"
kind = "area"
layer = "met1"
nm2 = 83000
source = "sky130A.tech:4475"

# ---------------------------------------------------------------- via

[[rule]]
id = "via.1a"
kind = "cut_size"
layer = "via"
nm = 150
source = "sky130A.tech:4502"
note = "Magic 'width v1/m1 260' = via.1a + 2*via.4a: 150 + 2*55 = 260, so drawn cut 150. cifoutput 'squares-grid 55 150 170' at 1223."

[[rule]]
id = "via.2"
kind = "spacing"
layer = "via"
nm = 170
touching_illegal = false
source = "sky130A.tech:4503"
note = "Magic 'spacing v1 v1 60' = via.2 - 2*via.4a: 60 + 2*55 = 170 drawn."

[[rule]]
id = "via.4a+5a"
kind = "enclosure"
layer = "met1"
inner = "via"
nm = 55
one_direction_nm = 85
source = "sky130A.tech:4504"
note = "Magic 'surround v1/m1 *m1 30 directional' = via.5a - via.4a: 30 + 55 = 85. The all-sides 55 is built into the 260 contact type (4502: 260 = 150 + 2*55; cifoutput border 55 at 1223)."

# ---------------------------------------------------------------- met2

[[rule]]
id = "m2.1"
kind = "width"
layer = "met2"
nm = 140
source = "sky130A.tech:4516"

[[rule]]
id = "m2.2"
kind = "spacing"
layer = "met2"
nm = 140
touching_illegal = false
source = "sky130A.tech:4517"

[[rule]]
id = "m2.4+5"
kind = "enclosure"
layer = "met2"
inner = "via"
nm = 55
one_direction_nm = 85
source = "sky130A.tech:4506"
note = "Magic 'surround v1/m2 *m2 30 directional' = met2.5 - met2.4: 30 + 55 = 85. The all-sides 55 is built into the 260 via contact type (4502: 260 = 150 + 2*55)."

[[rule]]
id = "m2.6"
kind = "area"
layer = "met2"
nm2 = 67600
source = "sky130A.tech:4518"

# ---------------------------------------------------------------- nwell

[[rule]]
id = "nwell.1"
kind = "width"
layer = "nwell"
nm = 840
source = "sky130A.tech:4084"

[[rule]]
id = "nwell.2a"
kind = "spacing"
layer = "nwell"
nm = 1270
touching_illegal = false
source = "sky130A.tech:4085"

[[rule]]
id = "nwell.4"
kind = "contains"
layer = "nwell"
inner = "ntap"
source = "sky130A.tech:4088"
note = "Magic (full variant only): 'cifmaxwidth nwell_missing_tap 0' -- every nwell must contain a metal-connected N+ tap."

# ---------------------------------------------------------------- nsdm / psdm

[[rule]]
id = "nsd.1"
kind = "width"
layer = "nsdm"
nm = 380
source = "sky130A.tech:856"
note = "Not checked by Magic DRC; cifoutput extendNSDM 'bridge 380 380'."

[[rule]]
id = "nsd.2"
kind = "spacing"
layer = "nsdm"
nm = 380
touching_illegal = false
source = "sky130A.tech:856"
note = "Not checked by Magic DRC; cifoutput extendNSDM 'bridge 380 380'."

[[rule]]
id = "psd.1"
kind = "width"
layer = "psdm"
nm = 380
source = "sky130A.tech:845"
note = "Not checked by Magic DRC; cifoutput extendPSDM 'bridge 380 380'."

[[rule]]
id = "psd.2"
kind = "spacing"
layer = "psdm"
nm = 380
touching_illegal = false
source = "sky130A.tech:845"
note = "Not checked by Magic DRC; cifoutput extendPSDM 'bridge 380 380'."

[[rule]]
id = "nsd.5a"
kind = "enclosure"
layer = "nsdm"
inner = "ndiff"
nm = 125
source = "sky130A.tech:842"
note = "cifoutput baseNSDM 'bloat-or allnactivenontap * 125 allpactivetap 0': 125 except 0 on an edge butting a p tap. DRC side: edge4way 125 at 4165."

[[rule]]
id = "nsd.5b"
kind = "enclosure"
layer = "nsdm"
inner = "ntap"
nm = 125
source = "sky130A.tech:841"
note = "cifoutput baseNSDM 'bloat-or allnactivetap * 125 allpactivenontap 0': 125 except 0 on an edge butting pdiff. DRC side: edge4way 125 at 4167."

[[rule]]
id = "psd.5a"
kind = "enclosure"
layer = "psdm"
inner = "pdiff"
nm = 125
source = "sky130A.tech:837"
note = "cifoutput basePSDM 'bloat-or allpactivenontap * 125 allnactivetap 0': 125 except 0 on an edge butting an n tap. DRC side: edge4way 125 at 4169."

[[rule]]
id = "psd.5b"
kind = "enclosure"
layer = "psdm"
inner = "ptap"
nm = 125
source = "sky130A.tech:836"
note = "cifoutput basePSDM 'bloat-or allpactivetap * 125 allnactivenontap 0': 125 except 0 on an edge butting ndiff. DRC side: edge4way 125 at 4163."

[[rule]]
id = "nsd.10b"
kind = "area"
layer = "ntap"
nm2 = 70110
source = "sky130A.tech:4194"
note = "Not in the requested list; Magic 'area *nsd 70110' (N-tap minimum area 0.07011 um2)."

[[rule]]
id = "psd.10b"
kind = "area"
layer = "ptap"
nm2 = 70110
source = "sky130A.tech:4195"
note = "Not in the requested list; Magic 'area *psd 70110' (P-tap minimum area 0.07011 um2)."

# ---------------------------------------------------------------- hvtp / lvtn

[[rule]]
id = "hvtp.1"
kind = "width"
layer = "hvtp"
nm = 380
source = "sky130A.tech:914"
note = "Not checked by Magic DRC; cifoutput HVTP 'bridge 380 380'."

[[rule]]
id = "hvtp.2"
kind = "spacing"
layer = "hvtp"
nm = 380
touching_illegal = false
source = "sky130A.tech:914"
note = "Not checked by Magic DRC; cifoutput HVTP 'bridge 380 380'."

[[rule]]
id = "hvtp.3"
kind = "enclosure"
layer = "hvtp"
inner = "hvt_pgate"
nm = 180
source = "sky130A.tech:913"
note = "Not checked by Magic DRC; cifoutput HVTP is the hvt pFET 'grow 180'. (hvtp.4, HVTP to non-HVT pgate 180, is checked at 4269 as FET-to-FET 360 = 180 + 180.)"

[[rule]]
id = "lvtn.1a"
kind = "width"
layer = "lvtn"
nm = 380
source = "sky130A.tech:889"
note = "Not checked by Magic DRC; cifoutput LVTN 'bridge 380 380'."

[[rule]]
id = "lvtn.2"
kind = "spacing"
layer = "lvtn"
nm = 380
touching_illegal = false
source = "sky130A.tech:889"
note = "Not checked by Magic DRC; cifoutput LVTN 'bridge 380 380'."

[[rule]]
id = "lvtn.4b"
kind = "enclosure"
layer = "lvtn"
inner = "lvt_gate"
nm = 180
source = "sky130A.tech:888"
note = "Not checked by Magic DRC; cifoutput LVTN is the lvt FET 'grow 180'. (lvtn.3a, LVTN to non-LVT gate 180, is checked at 4280 as FET-to-FET 360.)"
