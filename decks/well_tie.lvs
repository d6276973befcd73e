# FLANK well-tie deck

# category floating_well          NWell region that reaches no supply through an ntap1 and carries no waiver
# category floating_substrate     substrate or isolated PWell region that reaches no supply through a ptap1
# category waiver_misplaced       waiver polygon in a cell not named BUFBD_X2, or one that covers no NWell island
# category waiver_not_body_drive  waived island that no PMOS drives from MP's drain as the body-driven pull-up does
# category wrong_rail             NWell whose ntap1 is wired to a supply below the highest voltage of a P+ anode net inside it
#
# reads domain lines
#
# Run it through decks/flank.tcl, which passes
#   -rd input=GDS -rd top=CELL -rd supplies=FILE -rd report=LYRDB
# and reads the report. The deck prints "flank: finished" as its last line;
# an error before it leaves no report. The extraction, the supply nets, the
# net voltages and the placed cells that each marker is charged to come from
# decks/net_voltages.rb. The deck judges only the top cell and what it places.

WAIVER_CELL = 'BUFBD_X2'
DECK_NAME = 'well_tie'
DECK_PATH = File.expand_path(__FILE__)
# %include net_voltages.rb

# Read the waiver layer from the row template
template_path = File.join(DECK_DIR, 'template.tcl')
template = {}
File.readlines(template_path).each do |line|
  match = /\Aset template\((waiver_layer|waiver_datatype)\)\s+(\d+)/.match(line)
  template[match[1]] = match[2].to_i if match
end
%w[waiver_layer waiver_datatype].each do |name|
  raise "well_tie: #{template_path} sets no template(#{name})" unless template.key?(name)
end

NWELL = [31, 0]    # NWell.drawing
WAIVER = [template['waiver_layer'], template['waiver_datatype']]

# Split the waiver layer's polygons into waivers and the kit's heat-source markers
#   FLANK's waiver layer is HeatRes, which Magic also writes over every
#   resistor body with a text on it. Only polygons are judged, never texts,
#   and a polygon that overlaps a resistor body, as the kit's LVS rules derive
#   it, is the kit's heat-source marker: it neither waives an island nor is
#   misplaced.
resistor_bodies = RBA::Region.new
[rppd_res, rsil_res, rhigh_res, res_metal1, res_metal2, res_metal3, res_metal4, res_metal5,
 res_topmetal1, res_topmetal2].each { |body| resistor_bodies += body.data }
waiver_shapes = polygons(*WAIVER).merged.data
heat_markers = waiver_shapes.overlapping(resistor_bodies)
waivers = waiver_shapes.not_overlapping(resistor_bodies)
puts "well_tie: #{waivers.count} waiver shapes, #{heat_markers.count} heat-source markers over resistors"

findings = []

# Judge each NWell region
wells = nwell_drw.data.merged.each.map { |polygon| [polygon, net_of.call(nwell_drw, polygon)] }
islands = wells.reject { |_polygon, net| tied.call(net) }
islands.each do |polygon, net|
  next unless RBA::Region.new(polygon).overlapping(waivers).is_empty?
  box = polygon.bbox.to_dtype(dbu)
  findings << ['floating_well', cells_over.call(RBA::Region.new(polygon), NWELL), box, "NWell on net #{net.expanded_name}"]
end

# Judge the substrate and each isolated PWell, one marker per net and placed cell
regions = Hash.new { |hash, key| hash[key] = [] }
pwell.data.merged.each do |polygon|
  net = net_of.call(pwell, polygon)
  regions[net.cluster_id] << [polygon, net]
end
regions.each_value do |members|
  net = members.first[1]
  next if tied.call(net)
  region = RBA::Region.new(members.map { |polygon, _net| polygon })
  box = region.bbox.to_dtype(dbu)
  findings << ['floating_substrate', cells_over.call(region), box, "PWell on net #{net.expanded_name}"]
end

# Judge each waiver polygon by the cell that draws it, under the top cell only
waiver_index = layout.find_layer(*WAIVER)
if waiver_index
  iterator = top_cell.begin_shapes_rec(waiver_index)
  until iterator.at_end?
    shape = iterator.shape
    cell = iterator.cell
    if !shape.is_text? && cell.name != WAIVER_CELL
      polygon = shape.polygon.transformed(iterator.trans)
      if RBA::Region.new(polygon).overlapping(resistor_bodies).is_empty?
        box = polygon.bbox.to_dtype(dbu)
        findings << ['waiver_misplaced', cell_at.call(box), box, "waiver drawn in #{cell.name}"]
      end
    end
    iterator.next
  end
end

# Judge each flattened waiver polygon against the islands
island_region = RBA::Region.new(islands.map { |polygon, _net| polygon })
waivers.each do |polygon|
  next unless island_region.overlapping(RBA::Region.new(polygon)).is_empty?
  box = polygon.bbox.to_dtype(dbu)
  findings << ['waiver_misplaced', cells_over.call(RBA::Region.new(polygon), WAIVER), box, 'waiver over no NWell island']
end

# Judge the drive of each waived island
pmos = circuit.each_device.select do |device|
  device.device_class.name =~ /pmos/i &&
    device.device_class.terminal_definitions.any? { |definition| definition.name == 'B' }
end
terminal = lambda { |device, name| (net = device.net_for_terminal(name)) ? net.cluster_id : nil }

islands.each do |polygon, net|
  next if RBA::Region.new(polygon).overlapping(waivers).is_empty?
  drive = Set.new([net.cluster_id]) | tap_links[net.cluster_id]
  driven = pmos.any? do |mp|
    next false unless terminal.call(mp, 'B') == net.cluster_id
    drains = %w[S D].map { |name| terminal.call(mp, name) }.compact.reject { |id| supply_nets.key?(id) }
    pmos.any? do |tp|
      gate = terminal.call(mp, 'G')
      next false if tp.id == mp.id || gate.nil? || terminal.call(tp, 'G') != gate
      source, drain = terminal.call(tp, 'S'), terminal.call(tp, 'D')
      (drive.include?(source) && drains.include?(drain)) || (drive.include?(drain) && drains.include?(source))
    end
  end
  next if driven
  box = polygon.bbox.to_dtype(dbu)
  findings << ['waiver_not_body_drive', cells_over.call(RBA::Region.new(polygon), NWELL), box,
               "island on net #{net.expanded_name}"]
end

# Judge the rail of each NWell that an ntap1 ties to a supply
#   An island reaches no supply, so it is never judged here: a waived island is
#   left to waiver_not_body_drive and an island with no waiver is floating_well.
#   Every P+ anode inside the well counts: MOS diffusion, dpantenna and the ESD
#   diodes' anodes, because a well held at its tie's voltage takes no range
#   from its junctions.
anodes = [psd_fet, dpantenna_p, diodevdd_2kv_e, idiodevdd_2kv_e]
wells.each do |polygon, net|
  next unless tied.call(net)
  rails = ([net.cluster_id] + tap_links[net.cluster_id].to_a).flat_map { |id| supply_nets.fetch(id, []) }.uniq
  rail = rails.min_by { |name| supplies[name] }
  diffusion = anodes.flat_map do |anode|
    (anode.data & RBA::Region.new(polygon)).each.map { |piece| net_of.call(anode, piece) }
  end
  ranged = diffusion.uniq(&:cluster_id).select { |diffusion_net| net_range.key?(diffusion_net.cluster_id) }
  highest = ranged.max_by { |diffusion_net| net_range[diffusion_net.cluster_id][1] }
  next unless highest && net_range[highest.cluster_id][1] > supplies[rail] + LIMIT_TOLERANCE
  box = polygon.bbox.to_dtype(dbu)
  findings << ['wrong_rail', cells_over.call(RBA::Region.new(polygon), NWELL), box,
               "NWell on net #{net.expanded_name} tied to #{rail} (#{volts_text(supplies[rail])} V) holds P+ " \
               "diffusion on net #{highest.expanded_name} (#{range_text.call(highest)})"]
end

write_report.call('FLANK well-tie', findings)
