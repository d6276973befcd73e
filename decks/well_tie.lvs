# FLANK well-tie deck

# category floating_well          NWell region that reaches no supply through an ntap1 and carries no waiver
# category floating_substrate     substrate or isolated PWell region that reaches no supply through a ptap1
# category waiver_misplaced       waiver shape in a cell not named BUFBD_X2, or one that covers no NWell island
# category waiver_not_body_drive  waived island that no PMOS drives from MP's drain as the body-driven pull-up does
#
# Run it through decks/flank.tcl, which passes
#   -rd input=GDS -rd top=CELL -rd supplies="VDD=3.3 VSS=0" -rd report=LYRDB
# and reads the report. The deck prints "flank: finished" as its last line;
# an error before it leaves no report.

require 'set'

WAIVER_CELL = 'BUFBD_X2'
DECK_DIR = File.dirname(File.expand_path(__FILE__))

# Read the run's settings
{ 'input' => $input, 'top' => $top, 'supplies' => $supplies, 'report' => $report }.each do |name, value|
  raise "well_tie: no -rd #{name}=..." if value.nil? || value.to_s.strip.empty?
end
raise "well_tie: cannot read the GDS #{$input}" unless File.file?($input) && File.readable?($input)

supplies = {}
$supplies.split.each do |entry|
  match = /\A([A-Za-z_][A-Za-z0-9_!]*)=(-?\d+(?:\.\d+)?)\z/.match(entry)
  raise "well_tie: cannot read the supply '#{entry}'" unless match
  supplies[match[1]] = match[2].to_f
end

# Read the categories from this file's header
categories = File.readlines(File.expand_path(__FILE__)).map do |line|
  /\A# category (\w+)\s+(.+)\z/.match(line.strip)
end.compact.map { |match| [match[1], match[2]] }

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

# Quiet the kit's progress messages
class DeckLog
  def info(_message); end

  def warn(message)
    puts "well_tie: kit warning: #{message}"
  end

  def error(message)
    raise "well_tie: kit error: #{message}"
  end
end
logger = DeckLog.new

# Set the kit's device-combining switches as its own LVS run does
SERIES_RES = true
PARALLEL_RES = true

# Load the layout flat
$run_mode = 'flat'
layout_check = RBA::Layout.new
layout_check.read($input)
unless layout_check.has_cell?($top)
  raise "well_tie: #{$input} has no cell #{$top}"
end
source($input, $top)
flat
verbose(false)

# Pull in the kit's layers, connections and device extraction
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/custom_classes.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/general_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/mos_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/rfmos_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/bjt_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/diode_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/res_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/cap_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/esd_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/ind_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/tap_derivations.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/devices_connections.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/mos_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/rfmos_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/bjt_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/diode_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/cap_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/esd_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/ind_extraction.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/tap_extraction.lvs

waiver_drw = polygons(template['waiver_layer'], template['waiver_datatype']).merged

# Extract the netlist
circuit = netlist.top_circuit
raise "well_tie: the extracted netlist has no top circuit" unless circuit
l2n = l2n_data
layout = source.layout
top_cell = layout.cell(source.cell_obj.cell_index)
dbu = layout.dbu

# Map each metal's GDS layer to its conductor; labels are on datatype 25
conductors = {
  8 => metal1_con, 10 => metal2_con, 30 => metal3_con, 50 => metal4_con, 67 => metal5_con,
  126 => topmetal1_con, 134 => topmetal2_con
}

def own_labels(layout, cell, conductors)
  labels = []
  layout.layer_indexes.each do |index|
    info = layout.get_info(index)
    conductor = conductors[info.layer]
    next unless conductor && info.datatype == 25
    cell.shapes(index).each do |shape|
      labels << [shape.text.string, RBA::Point.new(shape.text.x, shape.text.y), conductor] if shape.is_text?
    end
  end
  labels
end

# Find the net of each top-level label
label_nets = Hash.new { |hash, key| hash[key] = Set.new }
own_labels(layout, top_cell, conductors).each do |name, point, conductor|
  net = l2n.probe_net(conductor.data, point)
  unless net
    raise "well_tie: the label #{name} of #{$top} at (#{point.x * dbu}, #{point.y * dbu}) lies on no conductor"
  end
  label_nets[name] << net.cluster_id
end

supply_nets = {}
supplies.each_key do |name|
  unless label_nets.key?(name)
    raise "well_tie: #{$top} has no top-level label #{name}; label every supply and pin of every placed cell"
  end
  label_nets[name].each { |id| supply_nets[id] = name }
end
labelled = label_nets.values.reduce(Set.new, :|)

# Require a top-level label or top-level wiring on every pin of every placed cell
top_wiring = conductors.map do |layer, conductor|
  index = layout.find_layer(layer, 0)
  [conductor, index ? RBA::Region.new(top_cell.shapes(index)) : RBA::Region.new]
end

placed_pins = []
top_cell.each_inst do |instance|
  child = layout.cell(instance.cell_index)
  instance.cell_inst.each_cplx_trans do |transform|
    own_labels(layout, child, conductors).each do |name, point, conductor|
      placed_pins << [child.name, name, transform * point, conductor] unless supplies.key?(name)
    end
  end
end

placed_pins.each do |cell_name, name, placed, conductor|
  net = l2n.probe_net(conductor.data, placed)
  next if net && labelled.include?(net.cluster_id)
  wired = net && top_wiring.any? do |wire_conductor, own|
    !own.is_empty? && !l2n.shapes_of_net(net, wire_conductor.data, true).interacting(own).is_empty?
  end
  next if wired
  raise "well_tie: pin #{name} of #{cell_name} at (#{placed.x * dbu}, #{placed.y * dbu}) has no top-level " \
        "label or wiring; label every pin of every placed cell"
end

# Link each well net to the nets that a labelled ntap1 or ptap1 ties it to
tap_links = Hash.new { |hash, key| hash[key] = Set.new }
circuit.each_device do |device|
  next unless device.device_class.name =~ /\A[np]tap1\z/
  tie = device.net_for_terminal('TIE')
  well = device.net_for_terminal('WELL')
  next unless tie && well
  tap_links[well.cluster_id] << tie.cluster_id
  tap_links[tie.cluster_id] << well.cluster_id
end

tied = lambda do |net|
  supply_nets.key?(net.cluster_id) || tap_links[net.cluster_id].any? { |id| supply_nets.key?(id) }
end

# Find a point just inside a polygon, to the right of its first hull edge
def inner_point(polygon)
  edge = polygon.each_edge.first
  dx = edge.p2.x - edge.p1.x
  dy = edge.p2.y - edge.p1.y
  length = Math.sqrt(dx * dx + dy * dy)
  RBA::Point.new(((edge.p1.x + edge.p2.x) / 2.0 + dy / length).round,
                 ((edge.p1.y + edge.p2.y) / 2.0 - dx / length).round)
end

def net_of(l2n, layer, polygon)
  net = l2n.probe_net(layer.data, inner_point(polygon))
  raise "well_tie: no net under the polygon at #{polygon.bbox}" unless net
  net
end

# Name the placed cell under a marker, or the top cell
marker_cell = lambda do |box|
  centre = box.center
  instance = top_cell.each_inst.find { |candidate| candidate.dbbox.contains?(centre) }
  instance ? layout.cell(instance.cell_index).name : $top
end

findings = []

# Judge each NWell region
wells = nwell_drw.data.merged.each.map { |polygon| [polygon, net_of(l2n, nwell_drw, polygon)] }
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
  net = net_of(l2n, pwell, polygon)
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

# Write the report
report_db = RBA::ReportDatabase.new('FLANK well-tie')
report_db.generator = 'decks/well_tie.lvs'
report_db.original_file = $input
report_db.top_cell_name = $top
category_ids = {}
categories.each do |name, description|
  category = report_db.create_category(name)
  category.description = description
  category_ids[name] = category.rdb_id
end
findings.each do |name, cell_name, box, text|
  raise "well_tie: category #{name} is not declared" unless category_ids.key?(name)
  cell = report_db.cell_by_qname(cell_name) || report_db.create_cell(cell_name)
  item = report_db.create_item(cell.rdb_id, category_ids[name])
  item.add_value(box)
  item.add_value(text)
end
report_db.save($report)
puts "flank: finished, #{findings.size} markers"
