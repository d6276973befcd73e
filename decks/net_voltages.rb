# FLANK net voltages
#
# Every LVS deck includes this file after it sets DECK_NAME and DECK_PATH:
#   DECK_NAME = 'device_class'
#   DECK_PATH = File.expand_path(__FILE__)
#   # %include net_voltages.rb
# It reads the run's settings and the supplies file, extracts the layout flat
# with the kit's LVS rules, finds the supply and port nets from the top cell's
# labels and gives every net its lowest and highest reachable voltage:
#   net_range[cluster_id] = [low, high]
# The rules are those of doc/decks.rst, section "Net voltages":
#   - a supply net takes its voltage from the supplies file;
#   - every other top-level label is a port and takes the lowest to the highest
#     supply, or the lowest supply to its domain supply when the supplies file
#     gives it a domain line;
#   - a pure well net (MOS bulks, diode and tap device terminals, resistors'
#     and npn substrate terminals and a pnpMPA's collector only) that an
#     ntap1 or ptap1 ties to a supply is held at the lowest and highest
#     supply that its ties reach;
#   - an NWell that reaches no ntap1 takes the highest supply, and a PWell or
#     the substrate that reaches no ptap1 the lowest, as in a tapped row;
#   - every other net takes the lowest and highest voltage that it reaches
#     through MOS sources and drains, resistors, inductors, diodes, taps and
#     every terminal of a bipolar transistor (its collector-emitter path and
#     its junctions), never through gates, bulks or capacitors, and never
#     through a net that has a voltage of its own.
# A top cell named FLANK_LIBRARY is a library run (scripts/library_run.py):
# its placed cells stand apart, each one's PWell is cut to its own bounding
# box, the PWell that it has in a run on it alone, and each is charged as the
# top cell of a run on it alone would be.
# The deck then uses these names: supplies, domains, circuit, l2n, layout,
# top_cell, dbu, conductors, supply_nets, tap_links, tied, net_range,
# range_text, span, net_of, cell_at, cells_over, terminal_box and write_report.

require 'set'

DECK_DIR = File.dirname(DECK_PATH)
LIMIT_TOLERANCE = 1e-9

# Read the run's settings
{ 'input' => $input, 'top' => $top, 'supplies' => $supplies, 'report' => $report }.each do |name, value|
  raise "#{DECK_NAME}: no -rd #{name}=..." if value.nil? || value.to_s.strip.empty?
end
raise "#{DECK_NAME}: cannot read the GDS #{$input}" unless File.file?($input) && File.readable?($input)
raise "#{DECK_NAME}: cannot read the supplies file #{$supplies}" unless File.file?($supplies) && File.readable?($supplies)

# Read the supplies file: 'supply NAME VOLTS' and 'domain PORT SUPPLY REASON'
supplies = {}
domains = {}
File.readlines($supplies).each_with_index do |raw, number|
  line = raw.strip
  next if line.empty? || line.start_with?('#')
  where = "#{$supplies} line #{number + 1}"
  if (match = /\Asupply\s+([A-Za-z_][A-Za-z0-9_!]*)\s+(-?\d+(?:\.\d+)?)\z/.match(line))
    raise "#{DECK_NAME}: #{where}: supply #{match[1]} is named twice" if supplies.key?(match[1])
    supplies[match[1]] = match[2].to_f
  elsif (match = /\Adomain\s+(\S+)\s+([A-Za-z_][A-Za-z0-9_!]*)\s+(\S.*)\z/.match(line))
    raise "#{DECK_NAME}: #{where}: port #{match[1]} is given two domains" if domains.key?(match[1])
    domains[match[1]] = { supply: match[2], reason: match[3], where: where }
  else
    raise "#{DECK_NAME}: #{where}: cannot read '#{line}'; expected 'supply NAME VOLTS' or 'domain PORT SUPPLY REASON'"
  end
end
raise "#{DECK_NAME}: #{$supplies} names no supply" if supplies.empty?
domains.each do |port, domain|
  raise "#{DECK_NAME}: #{domain[:where]}: domain supply #{domain[:supply]} is not a supply" unless supplies.key?(domain[:supply])
  raise "#{DECK_NAME}: #{domain[:where]}: #{port} is a supply and takes no domain" if supplies.key?(port)
end
lowest_supply = supplies.values.min
highest_supply = supplies.values.max

# Quiet the kit's progress messages
class DeckLog
  def info(_message); end

  def warn(message)
    puts "#{DECK_NAME}: kit warning: #{message}"
  end

  def error(message)
    raise "#{DECK_NAME}: kit error: #{message}"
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
raise "#{DECK_NAME}: #{$input} has no cell #{$top}" unless layout_check.has_cell?($top)

# Find the cells of a library run, which must stand apart
LIBRARY_TOP = 'FLANK_LIBRARY'
library_run = $top == LIBRARY_TOP
library_boxes = []
if library_run
  layout_check.cell($top).each_inst do |instance|
    instance.cell_inst.each_cplx_trans do |trans|
      library_boxes << layout_check.cell(instance.cell_index).bbox.transformed(trans).to_dtype(layout_check.dbu)
    end
  end
  raise "#{DECK_NAME}: the library run #{$top} places no cell" if library_boxes.empty?
  apart = RBA::Region.new(library_boxes.map { |box| box.to_itype(layout_check.dbu) }).merged(true, 0)
  if apart.count != library_boxes.size
    raise "#{DECK_NAME}: placed cells of the library run #{$top} touch or overlap; scripts/library_run.py places them apart"
  end
  puts "#{DECK_NAME}: library run of #{library_boxes.size} cells, each with the PWell of its own bounding box"
end
source($input, $top)
flat
verbose(false)

# Pull in the kit's layers, connections and device extraction
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/custom_classes.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs
# %include $(env("PDK_ROOT"))/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/general_derivations.lvs

# Cut the PWell of a library run to each placed cell's bounding box
#   The kit's PWell covers the whole chip but the NWell, so cells placed apart
#   would share one substrate and one cell's ptap1 would tie them all.
if library_run
  footprints = polygon_layer
  library_boxes.each { |box| footprints.insert(box) }
  pwell_allowed = pwell_allowed.and(footprints)
  pwell = pwell.and(footprints)
  pwell_sub = pwell_sub.and(footprints)
end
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

# Extract the netlist
circuit = netlist.top_circuit
raise "#{DECK_NAME}: the extracted netlist has no top circuit" unless circuit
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

# Find the placed cells and the box that each stands on
#   A placed cell stands on its abutment box (prBoundary) where it has one,
#   else on its bounding box. A top cell with an abutment box of its own is one
#   cell judged alone, and every marker is charged to it, not to its subcells.
#   In a library run each placed top-level cell is judged as a top cell of its
#   own: one with an abutment box is charged as a whole, and one without (an
#   abutment array or a segment) is a group whose own placed cells are charged
#   as GROUP/CELL, or the group itself where a marker lies on none of them.
boundary_index = layout.find_layer(189, 4)
own_boundary = lambda { |cell| boundary_index && !cell.shapes(boundary_index).is_empty? }
placements = []
groups = []
add_placements = lambda do |parent, parent_trans, prefix|
  parent.each_inst do |instance|
    child = layout.cell(instance.cell_index)
    stand = boundary_index ? child.bbox_per_layer(boundary_index) : RBA::Box.new
    stand = child.bbox if stand.empty?
    instance.cell_inst.each_cplx_trans do |trans|
      placed = parent_trans * trans
      name = prefix + child.name
      if library_run && prefix.empty? && !own_boundary.call(child)
        groups << [name, child.bbox.transformed(placed), child, placed]
        add_placements.call(child, placed, "#{name}/")
      else
        placements << [name, child, placed, stand.transformed(placed), child.bbox.transformed(placed)]
      end
    end
  end
end
add_placements.call(top_cell, RBA::ICplxTrans.new, '') unless own_boundary.call(top_cell)

# Find the net of each top-level label
label_nets = Hash.new { |hash, key| hash[key] = Set.new }
own_labels(layout, top_cell, conductors).each do |name, point, conductor|
  net = l2n.probe_net(conductor.data, point)
  unless net
    raise "#{DECK_NAME}: the label #{name} of #{$top} at (#{point.x * dbu}, #{point.y * dbu}) lies on no conductor"
  end
  label_nets[name] << net.cluster_id
end

supply_nets = {}
supplies.each_key do |name|
  unless label_nets.key?(name)
    raise "#{DECK_NAME}: #{$top} has no top-level label #{name}; label every supply and pin of every placed cell"
  end
  label_nets[name].each { |id| (supply_nets[id] ||= []) << name }
end
labelled = label_nets.values.reduce(Set.new, :|)
domains.each_key do |port|
  puts "#{DECK_NAME}: the domain line of #{port} applies to no top-level label of #{$top}" unless label_nets.key?(port)
end

# Require a top-level label or top-level wiring on every pin of every placed cell
#   In a library run a group's own wiring counts as top-level wiring, and the
#   pins of the cells that a group places are judged too. A pin whose label
#   the builder lifted to the top cell, with its name, place and conductor, is
#   labelled without a probe, which takes tens of milliseconds in a large layout.
pin_parents = [[top_cell, RBA::ICplxTrans.new, '']] + groups.map { |name, _bounds, cell, trans| [cell, trans, "#{name}/"] }
top_wiring = conductors.map do |layer, conductor|
  index = layout.find_layer(layer, 0)
  own = RBA::Region.new
  pin_parents.each { |cell, trans, _prefix| own += RBA::Region.new(cell.shapes(index)).transformed(trans) } if index
  [conductor, own]
end

placed_pins = []
pin_parents.each do |parent, parent_trans, prefix|
  parent.each_inst do |instance|
    child = layout.cell(instance.cell_index)
    instance.cell_inst.each_cplx_trans do |transform|
      own_labels(layout, child, conductors).each do |name, point, conductor|
        placed_pins << [prefix + child.name, name, parent_trans * transform * point, conductor] unless supplies.key?(name)
      end
    end
  end
end
lifted = Set.new(own_labels(layout, top_cell, conductors).map { |name, point, conductor| [name, point.x, point.y, conductor.object_id] })
placed_pins.each do |cell_name, name, placed, conductor|
  next if lifted.include?([name, placed.x, placed.y, conductor.object_id])

  net = l2n.probe_net(conductor.data, placed)
  next if net && labelled.include?(net.cluster_id)
  wired = net && top_wiring.any? do |wire_conductor, own|
    !own.is_empty? && !l2n.shapes_of_net(net, wire_conductor.data, true).interacting(own).is_empty?
  end
  next if wired
  raise "#{DECK_NAME}: pin #{name} of #{cell_name} at (#{placed.x * dbu}, #{placed.y * dbu}) has no top-level " \
        "label or wiring; label every pin of every placed cell"
end

# Name the terminals between which each device class passes a voltage
MOS_CLASSES = %w[sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos rfnmos rfpmos rfnmoshv rfpmoshv].freeze
BIPOLAR_CLASSES = %w[npn13G2 npn13G2l npn13G2v pnpMPA].freeze

def passing_terminals(device)
  device_class = device.device_class
  names = device_class.terminal_definitions.map(&:name)
  passing = case device_class.name
            when *MOS_CLASSES then %w[S D]
            when 'ntap1', 'ptap1' then %w[TIE WELL]
            when /\Ares_(metal[1-5]|topmetal[12])\z/ then %w[A B]
            when 'rsil', 'rppd', 'rhigh', 'inductor', 'inductor3' then names.reject { |name| name.end_with?('_sub') }
            when 'dantenna', 'dpantenna', 'nmoscl_2', 'nmoscl_4', 'schottky_nbl1', 'isolbox',
                 /\Ai?diodev(dd|ss)_[24]kv\z/ then names
            when *BIPOLAR_CLASSES then names
            when 'cap_cmim', 'rfcmim', 'sg13_hv_svaricap' then []
            else
              raise "#{DECK_NAME}: device class #{device_class.name} (device #{device.expanded_name}) is not " \
                    'one that decks/net_voltages.rb knows'
            end
  missing = passing - names
  unless missing.empty?
    raise "#{DECK_NAME}: device class #{device_class.name} has no terminal #{missing.join(', ')}"
  end
  passing
end

# Link each well net to the nets that a tap device ties it to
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

net_of = lambda do |layer, polygon|
  net = l2n.probe_net(layer.data, inner_point(polygon))
  raise "#{DECK_NAME}: no net under the polygon at #{polygon.bbox}" unless net
  net
end

# Give every net its fixed voltages: supplies, ports, held wells, then untied wells
fixed = {}
supply_nets.each do |id, names|
  volts = names.map { |name| supplies[name] }
  fixed[id] = [volts.min, volts.max]
end
label_nets.each do |name, ids|
  next if supplies.key?(name)
  high = domains.key?(name) ? supplies[domains[name][:supply]] : highest_supply
  ids.each { |id| fixed[id] ||= [lowest_supply, high] }
end

# Hold a pure well net at the supplies that its tap devices tie it to
#   A pure well net carries only MOS bulks, diode and tap device terminals,
#   resistors' and npn transistors' substrate terminals, and the collector
#   (the substrate) of a pnpMPA. Held, it takes the lowest and highest
#   voltage of the supplies that its ntap1 and ptap1 devices reach, as a
#   supply net does, so a junction from it to a port never widens its range.
#   A pnpMPA's base is no well terminal: where the cell's own NWell tie is a
#   tap device, the kit extracts the base on the tie's contact side, not on
#   the well, and a well that carries a base stays free, which can only
#   widen a range.
#   Any other net stays free, so a driven net that a plain tap shorts to the
#   substrate is still judged by what drives it.
DIODE_CLASSES = /\A(dantenna|dpantenna|nmoscl_[24]|schottky_nbl1|isolbox|i?diodev(dd|ss)_[24]kv)\z/
SUBSTRATE_TERMINAL_CLASSES = %w[rsil rppd rhigh].freeze
well_terminal = lambda do |device, name|
  class_name = device.device_class.name
  (MOS_CLASSES.include?(class_name) && name == 'B') || class_name =~ DIODE_CLASSES || class_name =~ /\A[np]tap1\z/ ||
    (SUBSTRATE_TERMINAL_CLASSES.include?(class_name) && name.end_with?('_sub')) ||
    (class_name =~ /\Anpn13G2[lv]?\z/ && name == 'S') || (class_name == 'pnpMPA' && name == 'C')
end
tie_supplies = {}
circuit.each_device do |device|
  next unless device.device_class.name =~ /\A[np]tap1\z/
  tie = device.net_for_terminal('TIE')
  well = device.net_for_terminal('WELL')
  next unless tie && well && supply_nets.key?(tie.cluster_id)
  (tie_supplies[well.cluster_id] ||= [well, []])[1].concat(supply_nets[tie.cluster_id])
end
held = Set.new
tie_supplies.each do |id, (well, names)|
  next if fixed.key?(id)
  pure = true
  well.each_terminal do |reference|
    device = reference.device
    pure &&= well_terminal.call(device, device.device_class.terminal_definition(reference.terminal_id).name)
  end
  next unless pure
  volts = names.uniq.map { |name| supplies[name] }
  fixed[id] = [volts.min, volts.max]
  held << id
end
puts "#{DECK_NAME}: #{held.size} of #{tie_supplies.size} well nets that tap devices tie to a supply are held by them"

# Give an NWell that reaches no ntap1 the highest supply and a PWell or the
# substrate that reaches no ptap1 the lowest
tap_wells = Set.new
circuit.each_device do |device|
  next unless device.device_class.name =~ /\A[np]tap1\z/
  well = device.net_for_terminal('WELL')
  tap_wells << well.cluster_id if well
end
[[nwell_drw, ntap, highest_supply], [pwell, ptap, lowest_supply]].each do |well_layer, tap_layer, volts|
  well_layer.data.merged.each do |polygon|
    net = net_of.call(well_layer, polygon)
    next if fixed.key?(net.cluster_id) || tap_wells.include?(net.cluster_id)
    next unless l2n.shapes_of_net(net, tap_layer.data, true).is_empty?
    fixed[net.cluster_id] = [volts, volts]
  end
end

# Join the nets that pass a voltage, never through a fixed net
parent = {}
find = lambda do |id|
  parent[id] = id unless parent.key?(id)
  root = id
  root = parent[root] while parent[root] != root
  parent[id] = root
  root
end
reached = Hash.new { |hash, key| hash[key] = [] }
terminal_nets = Set.new
circuit.each_device do |device|
  device.device_class.terminal_definitions.each do |definition|
    net = device.net_for_terminal(definition.id)
    terminal_nets << net.cluster_id if net
  end
  ids = passing_terminals(device).map { |name| (net = device.net_for_terminal(name)) ? net.cluster_id : nil }.compact.uniq
  free, held = ids.partition { |id| !fixed.key?(id) }
  free.each_cons(2) { |a, b| parent[find.call(a)] = find.call(b) }
  free.each { |id| held.each { |source| reached[id] << source } }
end

# Give each joined group the lowest and highest voltage of the fixed nets it reaches
group_range = {}
reached.each do |id, sources|
  root = find.call(id)
  sources.each do |source|
    low, high = fixed[source]
    group_range[root] = group_range.key?(root) ? [[group_range[root][0], low].min, [group_range[root][1], high].max] : [low, high]
  end
end
net_range = {}
net_count = 0
circuit.each_net do |net|
  id = net.cluster_id
  net_count += 1
  if fixed.key?(id)
    net_range[id] = fixed[id]
  elsif group_range.key?(find.call(id))
    net_range[id] = group_range[find.call(id)]
  end
end
puts "#{DECK_NAME}: #{net_count} nets, #{fixed.size} with a voltage of their own, " \
     "#{net_range.size - fixed.size} ranged through devices, #{net_count - net_range.size} with no range"

# Write a range as text, such as '3.3 V' or '0 to 3.3 V'
def volts_text(value)
  format('%g', value.round(6))
end

range_text = lambda do |net|
  range = net && net_range[net.cluster_id]
  return 'no range' unless range
  range[0] == range[1] ? "#{volts_text(range[0])} V" : "#{volts_text(range[0])} to #{volts_text(range[1])} V"
end

# Find the largest difference between any voltage of one range and any of the other
def span(first, second)
  [(first[1] - second[0]).abs, (second[1] - first[0]).abs, (first[0] - second[1]).abs, (second[0] - first[1]).abs].max
end

# Name the placed cell under a point marker (a device terminal's box), or the top cell
cell_at = lambda do |box|
  centre = box.center.to_itype(dbu)
  placement = placements.find { |_name, _cell, _trans, stand, _bounds| stand.contains?(centre) }
  group = placement ? nil : groups.find { |_name, bounds, _cell, _trans| bounds.contains?(centre) }
  [placement ? placement[0] : group ? group[0] : $top]
end

# Name every placed cell that a marked region overlaps, or the top cell
#   Where layer is given as [GDS layer, datatype], a placed cell is charged
#   when its own shapes on that layer overlap the region; otherwise when the
#   box it stands on does. A region merged across placed cells is so charged
#   to each of them, and a region on no placed cell of a group to the group.
own_shapes = {}
cells_over = lambda do |region, layer = nil|
  index = layer && layout.find_layer(*layer)
  extent = region.bbox
  names = placements.select do |_name, cell, trans, stand, bounds|
    next false unless bounds.overlaps?(extent)
    if index
      shapes = (own_shapes[[cell.cell_index, index]] ||= RBA::Region.new(cell.begin_shapes_rec(index)))
      !region.overlapping(shapes.transformed(trans)).is_empty?
    else
      !region.overlapping(RBA::Region.new(stand)).is_empty?
    end
  end.map(&:first).uniq
  if names.empty?
    names = groups.select do |_name, bounds, _cell, _trans|
      bounds.overlaps?(extent) && !region.overlapping(RBA::Region.new(bounds)).is_empty?
    end.map(&:first)
  end
  names.empty? ? [$top] : names
end

# Find the box of one device terminal in um
#   l2n.shapes_of_terminal takes tens of milliseconds a call in a large
#   layout, so a device built from one device abstract takes the box that the
#   first device of that abstract gave, moved by the device's own
#   transformation; a device combined from several abstracts is looked up in full.
abstract_boxes = {}
shapes_box = lambda do |device, terminal_id, net|
  box = RBA::Box.new
  net.each_terminal do |reference|
    next unless reference.device.id == device.id && reference.terminal_id == terminal_id
    l2n.shapes_of_terminal(reference, RBA::ICplxTrans.new).each_value { |region| box += region.bbox }
  end
  box.to_dtype(dbu)
end
terminal_box = lambda do |device, name|
  net = device.net_for_terminal(name)
  terminal_id = device.device_class.terminal_id(name)
  box = RBA::DBox.new
  if net && device.device_abstract && device.each_combined_abstract.to_a.empty?
    key = [device.device_abstract.cell_index, terminal_id]
    found = shapes_box.call(device, terminal_id, net) unless abstract_boxes.key?(key)
    abstract_boxes[key] ||= found.empty? ? found : found.transformed(device.trans.inverted)
    box = abstract_boxes[key].empty? ? RBA::DBox.new : abstract_boxes[key].transformed(device.trans).to_itype(dbu).to_dtype(dbu)
  elsif net
    box = shapes_box.call(device, terminal_id, net)
  end
  raise "#{DECK_NAME}: no shape for terminal #{name} of #{device.expanded_name}" if box.empty?
  box
end

# Write the report: findings are [category, cell, box, text]; the domain lines go into its description
# %include report.rb
write_report = lambda do |title, findings|
  description = domains.map { |port, domain| "domain #{port} #{domain[:supply]} #{domain[:reason]}" }.join("\n")
  write_findings.call(title, description, findings)
end
