# rules/sky130A.toml — schema

Drawn GDS geometry of the sky130A rules orslice needs, transcribed from
`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`. All lengths are integer nanometres (`nm`), areas
integer square nanometres (`nm2`). No value has a default: a missing key is an error naming file, line, key.
Every `source` (grid, layers, rules) is `sky130A.tech:<line>`, a line of the kit's Magic tech file: a table whose
source names another kit (`nokit.tech:1`) or no line is refused at that source's line (`crates/rules` `KIT`).

Our cells carry no `areaid.sc` marker, so the unrelaxed (non-standard-cell) values apply.

## Layers
```toml
[layer.li1]
gds = [67, 20]          # drawing layer/datatype
label = [67, 5]         # text label datatype (routing layers only)
pin = [67, 16]          # pin datatype (routing layers only)
source = "sky130A.tech:<line>"   # the cifoutput/cifinput line for this layer
```
Layer names are the kit's: nwell diff tap poly npc licon1 li1 mcon met1 via met2 nsdm psdm hvtp lvtn.

## Rules (`[[rule]]`, each with `id`, `kind`, `source = "sky130A.tech:<line>"`, optional `note`)
| kind | keys | meaning |
|---|---|---|
| width | layer, nm | every merged shape is at least nm wide, in x and in y |
| transistor_width | layer (gate), nm | every gate is at least nm long along its poly (W) |
| spacing | layer, nm, [other], [touching_illegal] | same layer (incl. notches) or layer-to-other edge/corner distance (Euclidean) |
| enclosure | layer (outer), inner, nm, [one_direction_nm] | outer covers inner grown by nm on all sides, and by one_direction_nm on one pair of opposite sides |
| extension | layer, past, nm | layer extends past `past` (gate) by nm, in the direction it crosses it |
| cut_size | layer, nm | every cut is exactly nm x nm |
| area | layer, nm2 | every merged shape has at least nm2 area |
| contains | layer, inner | every merged shape of layer contains a shape of inner (e.g. nwell.4) |

`layer`, `inner`, `other`, `past` may name a derived layer:
gate (poly over diff), ngate, pgate (gate under nsdm/psdm), ndiff, pdiff (diff under nsdm/psdm),
ntap, ptap (tap under nsdm/psdm), diff_licon, tap_licon, poly_licon (whole licon1 cuts over diff, tap,
or poly off diff), field_poly (poly outside diff), lvt_gate (gate under lvtn), hvt_pgate (pgate under hvtp), lvt_pgate (pgate under lvtn).

Where Magic encodes a rule differently from the drawn GDS geometry (contacts drawn as larger squares in
Magic's internal database; some spacings stated to the gate), `note` records the conversion so a reader
can check the number against the tech file line.
