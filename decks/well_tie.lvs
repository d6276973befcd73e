# FLANK well-tie deck

# category floating_well          NWell region that reaches no supply through an ntap1 and carries no waiver
# category floating_substrate     substrate or isolated PWell region that reaches no supply through a ptap1
# category waiver_misplaced       waiver shape in a cell not named BUFBD_X2, or one that covers no NWell island
# category waiver_not_body_drive  waived island that no PMOS drives from MP's drain as the body-driven pull-up does
# category wrong_rail             NWell whose ntap1 is wired to a supply below the highest voltage of a P+ diffusion net inside it
#
# reads domain lines
#
# Run it through decks/flank.tcl, which passes
#   -rd input=GDS -rd top=CELL -rd supplies=FILE -rd report=LYRDB
# and reads the report. The deck prints "flank: finished" as its last line;
# an error before it leaves no report. The extraction, the supply nets and the
# net voltages come from decks/net_voltages.rb.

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

waiver_drw = polygons(template['waiver_layer'], template['waiver_datatype']).merged

findings = []

# Judge each NWell region
wells = nwell_drw.data.merged.each.map { |polygon| [polygon, net_of.call(nwell_drw, polygon)] }
islands = wells.reject { |_polygon, net| tied.call(net) }
waivers = waiver_drw.data
islands.each do |polygon, net|
  next unless RBA::Region.new(polygon).overlapping(waivers).is_empty?
  box = polygon.bbox.to_dtype(dbu)
  findings << ['floating_well', marker_cell.call(box), box, "NWell on net #{net.expanded_name}"]
end

# Judge the substrate and each isolated PWell, one marker per net
regions = Hash.new { |hash, key| hash[key] = [] }
pwell.data.merged.each do |polygon|
  net = net_of.call(pwell, polygon)
  regions[net.cluster_id] << [polygon, net]
end
regions.each_value do |members|
  net = members.first[1]
  next if tied.call(net)
  box = members.map { |polygon, _net| polygon.bbox }.reduce(:+).to_dtype(dbu)
  findings << ['floating_substrate', marker_cell.call(box), box, "PWell on net #{net.expanded_name}"]
end

# Judge each waiver shape on the cell tree
waiver_index = layout.find_layer(template['waiver_layer'], template['waiver_datatype'])
if waiver_index
  layout.each_cell do |cell|
    next if cell.name == WAIVER_CELL
    cell.shapes(waiver_index).each do |shape|
      findings << ['waiver_misplaced', cell.name, shape.dbbox, "waiver drawn in #{cell.name}"]
    end
  end
end

# Judge each flattened waiver shape against the islands
island_region = RBA::Region.new(islands.map { |polygon, _net| polygon })
waivers.each do |polygon|
  next unless island_region.overlapping(RBA::Region.new(polygon)).is_empty?
  box = polygon.bbox.to_dtype(dbu)
  findings << ['waiver_misplaced', marker_cell.call(box), box, 'waiver over no NWell island']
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
  findings << ['waiver_not_body_drive', marker_cell.call(box), box, "island on net #{net.expanded_name}"]
end

# Judge the rail of each NWell that an ntap1 ties to a supply
#   An island reaches no supply, so it is never judged here: a waived island is
#   left to waiver_not_body_drive and an island with no waiver is floating_well.
wells.each do |polygon, net|
  next unless tied.call(net)
  rails = ([net.cluster_id] + tap_links[net.cluster_id].to_a).flat_map { |id| supply_nets.fetch(id, []) }.uniq
  rail = rails.min_by { |name| supplies[name] }
  diffusion = (psd_fet.data & RBA::Region.new(polygon)).each.map { |piece| net_of.call(psd_fet, piece) }
  ranged = diffusion.uniq(&:cluster_id).select { |diffusion_net| net_range.key?(diffusion_net.cluster_id) }
  highest = ranged.max_by { |diffusion_net| net_range[diffusion_net.cluster_id][1] }
  next unless highest && net_range[highest.cluster_id][1] > supplies[rail] + LIMIT_TOLERANCE
  box = polygon.bbox.to_dtype(dbu)
  findings << ['wrong_rail', marker_cell.call(box), box,
               "NWell on net #{net.expanded_name} tied to #{rail} (#{volts_text(supplies[rail])} V) holds P+ " \
               "diffusion on net #{highest.expanded_name} (#{range_text.call(highest)})"]
end

write_report.call('FLANK well-tie', findings)
