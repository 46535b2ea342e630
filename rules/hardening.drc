# frozen_string_literal: true

# bridgepads hardening rules GR.a to WS.b, run beside the kit's DRC
#   klayout -b -r rules/hardening.drc -rd input=CELL.gds -rd topcell=CELL -rd report=CELL.lyrdb

RULES = {
  'GR.a' => 'Every sg13_hv MOS lies inside its own body-tie ring, which lies inside a ring of the opposite tie',
  'GR.b' => 'A ring is at least 0.5 um wide and closed',
  'GR.c' => 'Cont along every ring at most 0.40 um apart, Metal1 covers the ring',
  'TP.a' => 'Every point of MOS Activ within 10.0 um of a tie of its own well or of the substrate',
  'WS.a' => 'NWells on vddio and on vdd at least 5.0 um apart, every well potential known',
  'WS.b' => 'No NWell holds both a vddio tie and a vdd tie'
}.freeze

RING_WIDTH = 0.5
CONTACT_GAP = 0.40
TIE_DISTANCE = 10.0
WELL_SPACING = 5.0
SUPPLIES = %w[vddio vdd].freeze

{ 'input' => $input, 'topcell' => $topcell, 'report' => $report }.each do |name, value|
  raise "hardening: -rd #{name}=... is missing" if value.to_s.empty?
end

#================================================
#----------------- INPUT ------------------------
#================================================

# flat, because our leaves are small and flat
src = source($input, $topcell)
raise "hardening: cell #{$topcell} in #{$input} has no shapes" if src.cell_obj.bbox.empty?

dbu_value = src.layout.dbu

activ = polygons(1, 0)
gatpoly = polygons(5, 0)
cont = polygons(6, 0)
psd = polygons(14, 0)
nwell = polygons(31, 0)
thickgateox = polygons(44, 0)

# metal stack, bottom up, each with its labels
METALS = [
  ['Metal1', [8, 0], [8, 25]],
  ['Metal2', [10, 0], [10, 25]],
  ['Metal3', [30, 0], [30, 25]],
  ['Metal4', [50, 0], [50, 25]],
  ['Metal5', [67, 0], [67, 25]],
  ['TopMetal1', [126, 0], [126, 25]],
  ['TopMetal2', [134, 0], [134, 25]]
].freeze
VIAS = [[19, 0], [29, 0], [49, 0], [66, 0], [125, 0], [133, 0]].freeze

metals = METALS.map { |_name, drawn, _text| polygons(*drawn) }
metal_texts = METALS.map { |_name, _drawn, text| labels(*text) }
vias = VIAS.map { |layer| polygons(*layer) }
metal1 = metals.first

#================================================
#----------------- DERIVED LAYERS ---------------
#================================================

mos = activ.interacting(gatpoly)
tie = activ.not_interacting(gatpoly)
ptie = tie.and(psd).not(nwell)
ntie = tie.not(psd).and(nwell)

hv_mos = mos.interacting(gatpoly.and(activ).and(thickgateox))
hv_nmos = hv_mos.not(nwell)
hv_pmos = hv_mos.and(nwell)

p_rings = ptie.with_holes(1, nil)
n_rings = ntie.with_holes(1, nil)

# a disc with vertices on the axes, drawn inside the circle, so that
# axis-aligned distances are exact and diagonal ones are never longer
def disc(radius_dbu)
  count = 4 * (Math::PI * Math.sqrt(radius_dbu / 2.0) / 4).ceil
  points = (0...count).map do |index|
    angle = 2 * Math::PI * index / count
    RBA::Point.new((radius_dbu * Math.cos(angle)).truncate, (radius_dbu * Math.sin(angle)).truncate)
  end
  RBA::Polygon.new(points)
end

def dbu_of(value, dbu_value)
  (value / dbu_value).round
end

markers = Hash.new { |hash, key| hash[key] = [] }
mark = ->(rule, shapes, note) { markers[rule] << [shapes, note] unless shapes.is_empty? }

#================================================
#----------------- GR.a -------------------------
#================================================

# NMOS: a p+ ring whose Activ lies in the hole of an n+ ring
nmos_home = p_rings.inside(n_rings.holes).holes.data
mark.call('GR.a', hv_nmos.data.not_inside(nmos_home),
          'HV NMOS not inside a p+ ring that lies inside an n+ ring')

# PMOS: an n+ ring of the device's own well, inside a p+ ring
pmos_home = RBA::Region.new
n_rings.inside(p_rings.holes).data.each_merged do |ring|
  one = RBA::Region.new(ring)
  pmos_home += one.holes & nwell.data.interacting(one)
end
mark.call('GR.a', hv_pmos.data.not_inside(pmos_home),
          'HV PMOS not inside an n+ ring of its own NWell that lies inside a p+ ring')

#================================================
#----------------- GR.b -------------------------
#================================================

[[p_rings, 'p+'], [n_rings, 'n+']].each do |rings, kind|
  mark.call('GR.b', rings.width(RING_WIDTH.um, euclidian).data, "#{kind} ring narrower than #{RING_WIDTH} um")
end

# a tie whose extent holds an HV device that none of its holes holds is an open ring
hv_all = hv_nmos.data + hv_pmos.data
[[ptie, 'p+'], [ntie, 'n+']].each do |ties, kind|
  broken = RBA::Region.new
  ties.data.each_merged do |polygon|
    held = hv_all.inside(RBA::Region.new(polygon.bbox))
    next if held.is_empty?

    broken.insert(polygon) unless held.not_inside(RBA::Region.new(polygon).holes).is_empty?
  end
  mark.call('GR.b', broken, "#{kind} tie around an HV device is not a closed ring")
end

#================================================
#----------------- GR.c -------------------------
#================================================

# Contacts grown by half the allowed gap must form a closed chain around every hole.
# Where the chain is open, the marker is the part of the ring that the chain leaves
# free from hole to outside (for rings wider than the grown contacts, the whole free part).
contact_reach = disc(dbu_of(CONTACT_GAP / 2, dbu_value))
[[p_rings, 'p+'], [n_rings, 'n+']].each do |rings, kind|
  rings.data.each_merged do |polygon|
    ring = RBA::Region.new(polygon)
    holes = ring.holes
    chain = cont.data.inside(ring).minkowski_sum(contact_reach).merged
    unless (holes - chain.hulls).is_empty?
      outside = RBA::Region.new(polygon.bbox.enlarged(1, 1)) - ring.hulls
      free = (ring - chain).merged
      gaps = free.interacting(holes).interacting(outside)
      mark.call('GR.c', gaps.is_empty? ? ring : gaps, "#{kind} ring has contacts more than #{format('%.2f', CONTACT_GAP)} um apart")
    end
  end
  mark.call('GR.c', rings.not(metal1).data, "Metal1 does not cover the #{kind} ring")
end

#================================================
#----------------- TP.a -------------------------
#================================================

# Euclidean reach by a Minkowski sum with the disc above: exact along the axes
# (10.0 um passes, 10.01 um fails) and at most 0.003 um short in other directions.
tie_reach = disc(dbu_of(TIE_DISTANCE, dbu_value))

nmos_activ = mos.not(nwell).data
mark.call('TP.a', nmos_activ - ptie.data.minkowski_sum(tie_reach),
          "NMOS Activ more than #{TIE_DISTANCE} um from a p+ substrate tie")

pmos_activ = mos.and(nwell).data
far = RBA::Region.new
nwell.data.each_merged do |polygon|
  well = RBA::Region.new(polygon)
  devices = pmos_activ & well
  next if devices.is_empty?

  far += devices - (ntie.data & well).minkowski_sum(tie_reach)
end
mark.call('TP.a', far, "PMOS Activ more than #{TIE_DISTANCE} um from an n+ tie in its own NWell")

#================================================
#----------------- WS.a, WS.b -------------------
#================================================

# tie nets up the metal stack; labels are looked up on each net's metal
connect(ntie, cont)
connect(ptie, cont)
connect(cont, metal1)
vias.each_with_index do |via, index|
  connect(metals[index], via)
  connect(via, metals[index + 1])
end
circuit = netlist.circuit_by_name($topcell)
raise "hardening: no netlist for #{$topcell}" unless circuit

l2n = l2n_data
tie_nets = []
circuit.each_net do |net|
  ties = l2n.shapes_of_net(net, ntie.data, true)
  next if ties.is_empty?

  names = []
  metals.each_with_index do |metal, index|
    shapes = l2n.shapes_of_net(net, metal.data, true)
    metal_texts[index].data.interacting(shapes).each { |text| names << text.string } unless shapes.is_empty?
  end
  tie_nets << [ties, names.uniq]
end

supply_wells = SUPPLIES.to_h { |name| [name, RBA::Region.new] }
both = RBA::Region.new
unknown = {}
nwell.data.each_merged do |polygon|
  well = RBA::Region.new(polygon)
  nets = tie_nets.select { |ties, _names| !ties.interacting(well).is_empty? }
  names = nets.flat_map { |_ties, net_names| net_names }.uniq

  reason =
    if nets.empty?
      'no n+ tie'
    elsif nets.any? { |_ties, net_names| net_names.empty? }
      'a tie reaches no label'
    elsif !(names - SUPPLIES).empty?
      "a tie reaches #{(names - SUPPLIES).sort.join(', ')}"
    end
  (unknown[reason] ||= RBA::Region.new).insert(polygon) if reason

  SUPPLIES.each { |name| supply_wells[name].insert(polygon) if names.include?(name) }
  both.insert(polygon) if (SUPPLIES - names).empty?
end

unknown.each { |reason, wells| mark.call('WS.a', wells, "NWell potential unknown: #{reason}") }

# wells holding both ties count on both sides, but are not checked against themselves
vddio_only = supply_wells['vddio'] - both
vdd_only = supply_wells['vdd'] - both
spacing = dbu_of(WELL_SPACING, dbu_value)
near = vddio_only.separation_check(supply_wells['vdd'], spacing)
near += both.separation_check(vdd_only, spacing)
near += both.isolated_check(spacing)
mark.call('WS.a', near, "vddio and vdd NWells closer than #{WELL_SPACING} um")

mark.call('WS.b', both, 'NWell holds a vddio tie and a vdd tie')

#================================================
#----------------- REPORT -----------------------
#================================================

# written last and renamed into place, so a deck that stops early leaves no report
rdb = RBA::ReportDatabase.new('hardening')
rdb.generator = 'rules/hardening.drc'
rdb.original_file = $input
rdb.top_cell_name = $topcell
rdb.description = format('%<hv>d HV MOS, %<mos>d MOS Activ, %<rings>d rings, %<wells>d NWells',
                         hv: hv_mos.data.merged.count, mos: mos.data.merged.count,
                         rings: p_rings.data.count + n_rings.data.count, wells: nwell.data.merged.count)
rdb_cell = rdb.create_cell($topcell)
RULES.each do |rule, text|
  category = rdb.create_category(rule)
  category.description = text
  markers[rule].each do |shapes, note|
    shapes.each do |shape|
      item = rdb.create_item(rdb_cell.rdb_id, category.rdb_id)
      item.add_value(shape.to_dtype(dbu_value))
      item.add_value(note)
    end
  end
end
partial = "#{$report}.part"
rdb.save(partial)
File.rename(partial, $report)
