# FLANK template deck

# category height       cell whose abutment box is not the row height
# category width        cell whose width is no whole number of sites
# category rail         VDD or VSS rail that is not Metal1 of the rail width, centred on its edge over the whole width
# category pin_track    signal pin off its site edge or Metal1 track, narrower than the pin width or spanning too few tracks
# category nwell_line   NWell lower edge off the NWell line at a side edge, or NWell short of the overhang at a side or top edge
# category psd_line     pSD lower edge off the pSD line at a side edge
# category thkox_cover  cell that ThickGateOx does not cover with the overhang, in a thick-oxide row
# category jog          NWell or pSD lower edge that steps where two placed cells abut
#
# reads template
#
# Run it through decks/flank.tcl with -template FILE, which passes
#   -rd input=GDS -rd top=CELL -rd supplies=FILE -rd report=LYRDB
#   -rd template=FILE and -rd template_NAME=VALUE for every value of FILE
# and reads the report. FLANK's template is decks/template.tcl and
# doc/decks.rst gives the rules. The deck judges the top cell alone when it
# has an abutment box of its own, and otherwise every cell that the top cell
# places, each cell of a library run (top cell FLANK_LIBRARY) as a top cell
# of its own. Every check but jog looks at a placed cell's own shapes, those of
# the cell and its subcells, so a neighbour's overhang never hides an edge.
# Jog looks at the merged layers of the whole top cell.

DECK_NAME = 'template'
DECK_PATH = File.expand_path(__FILE__)
# %include report.rb

# Name the kit's layers (GDS layer and datatype of the kit's layer table)
BOUNDARY = [189, 4]    # prBoundary.boundary, the abutment box
METAL1 = [8, 0]        # Metal1.drawing
METAL1_PIN = [8, 2]    # Metal1.pin
NWELL = [31, 0]        # NWell.drawing
PSD = [14, 0]          # pSD.drawing
THICK_OXIDE = [44, 0]  # ThickGateOx.drawing

# Name the template values that the deck reads; thkox_overhang only in a thick-oxide row
LENGTHS = %w[site_width track_pitch height rail_width pin_x_offset pin_width pin_end
             nwell_line nwell_overhang psd_line vss_margin vdd_margin].freeze
COUNTS = %w[pin_tracks thick_oxide_row].freeze

# Read the run's settings
{ 'input' => $input, 'top' => $top, 'report' => $report, 'template' => $template }.each do |name, value|
  raise "#{DECK_NAME}: no -rd #{name}=...; run the deck through decks/flank.tcl -template FILE" if value.nil? || value.to_s.strip.empty?
end
raise "#{DECK_NAME}: cannot read the GDS #{$input}" unless File.file?($input) && File.readable?($input)

# Read the template's values from the -rd template_NAME settings
read_value = lambda do |name|
  raise "#{DECK_NAME}: the template #{$template} sets no template(#{name})" unless global_variables.include?(:"$template_#{name}")
  text = eval("$template_#{name}").to_s.strip
  begin
    Float(text)
  rescue ArgumentError
    raise "#{DECK_NAME}: template(#{name}) in #{$template} is '#{text}', which is no number"
  end
end
values = {}
(LENGTHS + COUNTS).each { |name| values[name] = read_value.call(name) }
thick_oxide_row = values['thick_oxide_row']
raise "#{DECK_NAME}: template(thick_oxide_row) in #{$template} is #{thick_oxide_row}, neither 0 nor 1" unless [0.0, 1.0].include?(thick_oxide_row)
values['thkox_overhang'] = read_value.call('thkox_overhang') if thick_oxide_row == 1.0
pin_tracks = values['pin_tracks']
raise "#{DECK_NAME}: template(pin_tracks) in #{$template} is #{pin_tracks}, no whole number above 0" unless pin_tracks == pin_tracks.round && pin_tracks >= 1

# Load the layout
layout = RBA::Layout.new
layout.read($input)
raise "#{DECK_NAME}: #{$input} has no cell #{$top}" unless layout.has_cell?($top)
top_cell = layout.cell($top)
dbu = layout.dbu

# Turn each length into database units; a length off the database grid stops the run
grid = {}
(LENGTHS + (values.key?('thkox_overhang') ? ['thkox_overhang'] : [])).each do |name|
  units = values[name] / dbu
  raise "#{DECK_NAME}: template(#{name}) = #{values[name]} um is off the #{dbu} um database grid" if (units - units.round).abs > 1e-6
  grid[name] = units.round
end
%w[site_width track_pitch height].each do |name|
  raise "#{DECK_NAME}: template(#{name}) is #{values[name]} um, not above 0" unless grid[name] > 0
end
raise "#{DECK_NAME}: template(rail_width) = #{values['rail_width']} um is no even number of database units" if grid['rail_width'].odd?

um = lambda { |units| format('%.3f', units * dbu) }
layer_index = { BOUNDARY => nil, METAL1 => nil, METAL1_PIN => nil, NWELL => nil, PSD => nil, THICK_OXIDE => nil }
layer_index.each_key { |pair| layer_index[pair] = layout.find_layer(*pair) }

# Read one layer of a cell with its subcells, merged
own = lambda do |cell, pair|
  index = layer_index[pair]
  index ? RBA::Region.new(cell.begin_shapes_rec(index)).merged : RBA::Region.new
end

# Read a cell's abutment box; a cell with none, or with more than one rectangle, stops the run
abutment_box = lambda do |cell|
  boundary = own.call(cell, BOUNDARY)
  raise "#{DECK_NAME}: #{cell.name} has no abutment box (prBoundary, GDS #{BOUNDARY.join('/')})" if boundary.is_empty?
  raise "#{DECK_NAME}: the abutment box of #{cell.name} is no single rectangle" unless boundary.is_box?
  boundary.bbox
end

# Judge one cell on its own shapes; returns [category, Box in cell units, text] findings
judge_cell = lambda do |cell|
  found = []
  box = abutment_box.call(cell)
  left, bottom, right, top = box.left, box.bottom, box.right, box.top

  # Judge the height and the width
  unless box.height == grid['height']
    found << ['height', box, "abutment box #{um.call(box.height)} um high, the row #{um.call(grid['height'])} um"]
  end
  unless (box.width % grid['site_width']).zero?
    found << ['width', box, "abutment box #{um.call(box.width)} um wide, " \
                            "#{format('%.4f', box.width.to_f / grid['site_width'])} sites of #{um.call(grid['site_width'])} um"]
  end

  # Judge each rail: Metal1 over the rail box, and exactly the rail width where it meets each side edge
  metal = own.call(cell, METAL1)
  half = grid['rail_width'] / 2
  between_sides = RBA::Region.new(RBA::Box.new(left, bottom - box.height, right, top + box.height))
  [['VSS', bottom], ['VDD', top]].each do |name, edge|
    rail = RBA::Region.new(RBA::Box.new(left, edge - half, right, edge + half))
    missing = rail - metal
    unless missing.is_empty?
      found << ['rail', missing.bbox, "Metal1 leaves part of the #{name} rail from y = #{um.call(edge - half - bottom)} " \
                                      "to #{um.call(edge + half - bottom)} um uncovered, " \
                                      "x #{um.call(missing.bbox.left - left)} to #{um.call(missing.bbox.right - left)} um"]
    end
    pieces = metal.interacting(rail)
    [['left', left], ['right', right - 1]].each do |side, x|
      next unless missing.is_empty?
      cut = pieces & RBA::Region.new(RBA::Box.new(x, edge - box.height, x + 1, edge + box.height))
      next if cut.is_empty? || (cut.is_box? && cut.bbox == RBA::Box.new(x, edge - half, x + 1, edge + half))
      span = cut.bbox
      found << ['rail', span, "#{name} rail at the #{side} side edge runs from y = #{um.call(span.bottom - bottom)} " \
                              "to #{um.call(span.top - bottom)} um, the template's from #{um.call(edge - half - bottom)} " \
                              "to #{um.call(edge + half - bottom)} um"]
    end
    beyond = pieces - between_sides
    found << ['rail', beyond.bbox, "#{name} rail runs past a side edge"] unless beyond.is_empty?
  end

  # Judge each signal pin, a Metal1 pin shape that crosses neither rail's edge
  pitch = grid['track_pitch']
  own.call(cell, METAL1_PIN).each do |pin|
    shape = pin.bbox
    next if [bottom, top].any? { |edge| shape.bottom <= edge && shape.top >= edge }
    where = "pin at x #{um.call(shape.left - left)} to #{um.call(shape.right - left)}, " \
            "y #{um.call(shape.bottom - bottom)} to #{um.call(shape.top - bottom)} um"
    unless pin.is_box?
      found << ['pin_track', shape, "#{where} is no rectangle"]
      next
    end
    column, column_rest = (shape.left + shape.right - 2 * (left + grid['pin_x_offset'])).divmod(2 * grid['site_width'])
    edge_x = left + grid['pin_x_offset'] + column * grid['site_width']
    unless column_rest.zero? && edge_x > left && edge_x < right
      found << ['pin_track', shape, "#{where}: its centre lies on no inner site edge"]
    end
    unless ((shape.bottom + shape.top - 2 * bottom) % (2 * pitch)).zero?
      found << ['pin_track', shape, "#{where}: its centre lies off the #{um.call(pitch)} um Metal1 track grid"]
    end
    if shape.width < grid['pin_width']
      found << ['pin_track', shape, "#{where} is #{um.call(shape.width)} um wide, narrower than #{um.call(grid['pin_width'])} um"]
    end
    first = -((-(shape.bottom + grid['pin_end'] - bottom)).div(pitch))
    last = (shape.top - grid['pin_end'] - bottom).div(pitch)
    spanned = [last - first + 1, 0].max
    if spanned < pin_tracks
      found << ['pin_track', shape, "#{where} spans #{spanned} tracks with #{um.call(grid['pin_end'])} um beyond each, " \
                                    "fewer than #{pin_tracks.to_i}"]
    end
  end

  # Judge the NWell band over each side overhang and the top overhang
  nwell = own.call(cell, NWELL)
  overhang = grid['nwell_overhang']
  line = bottom + grid['nwell_line']
  lowest = nwell.is_empty? ? bottom - overhang : [nwell.bbox.bottom, bottom - overhang].min
  [['left', left - overhang, left], ['right', right, right + overhang]].each do |side, x1, x2|
    strip = RBA::Region.new(RBA::Box.new(x1, lowest, x2, top + overhang))
    band = RBA::Region.new(RBA::Box.new(x1, line, x2, top + overhang))
    have = nwell & strip
    wrong = have ^ band
    next if wrong.is_empty?
    text = if have.is_empty?
             "no NWell over the #{side} overhang"
           elsif have.bbox.bottom != line
             "NWell lower edge at the #{side} side edge at y = #{um.call(have.bbox.bottom - bottom)} um, " \
             "#{format('%+.3f', (have.bbox.bottom - line) * dbu)} um off the NWell line at #{um.call(grid['nwell_line'])} um"
           else
             "NWell stops short of the #{um.call(overhang)} um overhang at the #{side} side edge"
           end
    found << ['nwell_line', wrong.bbox, text]
  end
  short = RBA::Region.new(RBA::Box.new(left - overhang, top, right + overhang, top + overhang)) - nwell
  unless short.is_empty?
    found << ['nwell_line', short.bbox, "NWell stops short of the #{um.call(overhang)} um overhang at the top edge"]
  end

  # Judge the pSD lower edge where the band meets each side edge
  psd = own.call(cell, PSD)
  psd_line = bottom + grid['psd_line']
  [['left', left], ['right', right - 1]].each do |side, x|
    (psd & RBA::Region.new(RBA::Box.new(x, bottom - box.height, x + 1, top + box.height))).each do |piece|
      extent = piece.bbox
      next if extent.top <= psd_line || extent.bottom == psd_line
      found << ['psd_line', extent, "pSD lower edge at the #{side} side edge at y = #{um.call(extent.bottom - bottom)} um, " \
                                    "#{format('%+.3f', (extent.bottom - psd_line) * dbu)} um off the pSD line at #{um.call(grid['psd_line'])} um"]
    end
  end

  # Judge the ThickGateOx cover of a thick-oxide row
  if grid.key?('thkox_overhang')
    cover = grid['thkox_overhang']
    bare = RBA::Region.new(box.enlarged(cover, cover)) - own.call(cell, THICK_OXIDE)
    unless bare.is_empty?
      found << ['thkox_cover', bare.bbox, "ThickGateOx leaves #{um.call(bare.bbox.width)} by #{um.call(bare.bbox.height)} um " \
                                          "of the #{um.call(cover)} um cover around the abutment box uncovered"]
    end
  end
  found
end

# List the placed cells: the top cell alone when it has an abutment box, else every cell it places
#   In a library run (top cell FLANK_LIBRARY, scripts/library_run.py) each
#   placed cell is judged as a top cell of its own. One without an abutment box
#   is a group (an abutment array), whose own placed cells are judged and
#   charged as GROUP/CELL, and only cells of one group abut. A placed cell is
#   [cell, transformation, charged name, group, the group's transformation].
LIBRARY_TOP = 'FLANK_LIBRARY'
own_box = lambda { |cell| layer_index[BOUNDARY] && !cell.shapes(layer_index[BOUNDARY]).is_empty? }
no_box = "has no abutment box (prBoundary, GDS #{BOUNDARY.join('/')}) and places no cell"
placed = []
if own_box.call(top_cell)
  placed << [top_cell, RBA::ICplxTrans.new, top_cell.name, '', RBA::ICplxTrans.new]
else
  top_cell.each_inst do |instance|
    child = layout.cell(instance.cell_index)
    instance.cell_inst.each_cplx_trans do |trans|
      unless $top == LIBRARY_TOP && !own_box.call(child)
        placed << [child, trans, child.name, '', RBA::ICplxTrans.new]
        next
      end
      raise "#{DECK_NAME}: #{child.name} #{no_box}" if child.child_cells.zero?
      child.each_inst do |member|
        member.cell_inst.each_cplx_trans do |member_trans|
          member_cell = layout.cell(member.cell_index)
          placed << [member_cell, trans * member_trans, "#{child.name}/#{member_cell.name}", child.name, trans]
        end
      end
    end
  end
  raise "#{DECK_NAME}: #{$top} #{no_box}" if placed.empty?
end
puts "#{DECK_NAME}: judging #{placed.size} placed cells of #{$top} against #{$template}"

# Judge each cell once and charge its findings to every placement
findings = []
verdicts = {}
placed.each do |cell, trans, name, _group, _origin|
  verdicts[cell.cell_index] ||= judge_cell.call(cell)
  verdicts[cell.cell_index].each do |category, box, text|
    findings << [category, name, box.transformed(trans).to_dtype(dbu), text]
  end
end

# Find the abutments: two placed cells of one group that share a side edge over some height
#   An abutment's x is given in the group's own coordinates, which are the top
#   cell's outside a library run.
boxes = placed.map do |cell, trans, name, group, origin|
  box = abutment_box.call(cell)
  inner = RBA::Box.new(box.left, box.bottom + grid['vss_margin'], box.right, box.top - grid['vdd_margin'])
  up = trans.trans(RBA::Point.new(0, 1000)).y > trans.trans(RBA::Point.new(0, 0)).y ? 1 : -1
  [name, cell.name, group, origin, box.transformed(trans), inner.transformed(trans), up]
end
abutments = []
boxes.each_with_index do |(name_a, cell_a, group, origin, box_a, inner_a, up), a|
  boxes.each_with_index do |(name_b, cell_b, group_b, _origin, box_b, inner_b, _up), b|
    next unless box_a.right == box_b.left && a != b && group == group_b
    low = [inner_a.bottom, inner_b.bottom].max
    high = [inner_a.top, inner_b.top].min
    abutments << [box_a.right, low, high, name_a, name_b, cell_a, cell_b, origin, up] if high > low
  end
end

# Judge the merged NWell and pSD lower edges near each abutment, between the rails' keep-out strips
#   The band's overhang moves a step in NWell up to one overhang away from the
#   abutment, so the NWell window reaches that far on each side. A step in the
#   lower edge has no layer below it on either side, below in the placed
#   cells' own sense, which a row mirrored across VSS turns over. Where the
#   pSD band ends below an ntap1 (TAP, BUFBD_X2) its upper edge steps, and the
#   layer lies below that step on both sides.
[['NWell', NWELL, grid['nwell_overhang']], ['pSD', PSD, 0]].each do |layer_name, pair, reach|
  index = layer_index[pair]
  next if index.nil? || abutments.empty?
  merged = RBA::Region.new(top_cell.begin_shapes_rec(index)).merged
  vertical = merged.edges.with_angle(90, false)
  steps = {}
  abutments.each do |x, low, high, name_a, name_b, cell_a, cell_b, origin, up|
    window = RBA::Region.new(RBA::Box.new(x - reach - 1, low, x + reach + 1, high))
    vertical.inside_part(window).each do |edge|
      foot = up > 0 ? [edge.y1, edge.y2].min : [edge.y1, edge.y2].max
      below = RBA::Box.new(edge.x1 - 1, foot, edge.x1 + 1, foot - up)
      next unless (merged & RBA::Region.new(below)).is_empty?
      (steps[edge.to_s] ||= [edge, origin, []])[2] << [x, name_a, name_b, cell_a, cell_b]
    end
  end
  steps.each_value do |edge, origin, meetings|
    local = lambda { |x| origin.inverted.trans(RBA::Point.new(x, edge.y1)).x }
    charged = meetings.flat_map { |_x, name_a, name_b, _cell_a, _cell_b| [name_a, name_b] }
    meeting = meetings.map { |x, _name_a, _name_b, cell_a, cell_b| "#{cell_a} and #{cell_b} at x = #{um.call(local.call(x))} um" }.join(', ')
    charged.uniq.each do |name|
      findings << ['jog', name, edge.bbox.to_dtype(dbu),
                   "#{layer_name} lower edge steps #{um.call(edge.length)} um at x = #{um.call(local.call(edge.x1))} um " \
                   "where #{meeting} abut"]
    end
  end
end

write_findings.call('FLANK template', '', findings)
