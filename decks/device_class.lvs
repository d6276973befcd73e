# FLANK device-class deck

# category lv_overstress     sg13_lv MOS whose largest span from gate to source, drain or bulk exceeds 1.65 V
# category hv_short_channel  sg13_hv MOS shorter than its rated length whose largest span exceeds 1.65 V
# category unranged_net      net on a device terminal that reaches no voltage
#
# reads domain lines
#
# Limits, from the process specification:
#   1.65 V   the largest VGS of the thin-oxide MOS (sections 2.1 to 2.3)
#   0.60 um  the sg13_hv_nmos length rated for VGS to 3.3 V (section 2.4)
#   0.50 um  the sg13_hv_pmos length rated for VGS to 3.3 V (section 2.5)
#
# Run it through decks/flank.tcl, which passes
#   -rd input=GDS -rd top=CELL -rd supplies=FILE -rd report=LYRDB
# and reads the report. The net voltages come from decks/net_voltages.rb.

DECK_NAME = 'device_class'
DECK_PATH = File.expand_path(__FILE__)
# %include net_voltages.rb

SPAN_LIMIT = 1.65
RATED_LENGTH = { 'n' => 0.60, 'p' => 0.50 }.freeze
LENGTH_TOLERANCE = 1e-6

THIN_OXIDE = %w[sg13_lv_nmos sg13_lv_pmos rfnmos rfpmos].freeze
THICK_OXIDE = %w[sg13_hv_nmos sg13_hv_pmos rfnmoshv rfpmoshv].freeze

findings = []

# Describe a device's terminals with their nets and ranges
describe = lambda do |device|
  %w[G S D B].map do |name|
    net = device.net_for_terminal(name)
    "#{name} on #{net ? net.expanded_name : 'no net'} (#{range_text.call(net)})"
  end.join(', ')
end

# Judge each MOS by its largest span from gate to source, drain or bulk
circuit.each_device do |device|
  class_name = device.device_class.name
  next unless MOS_CLASSES.include?(class_name)
  ranges = %w[G S D B].to_h do |name|
    net = device.net_for_terminal(name)
    [name, net && net_range[net.cluster_id]]
  end
  next if ranges.values.any?(&:nil?)
  worst = %w[S D B].max_by { |name| [span(ranges['G'], ranges[name]), -%w[S D B].index(name)] }
  largest = span(ranges['G'], ranges[worst])
  box = terminal_box.call(device, 'G')

  # Log every span, so that a run can be checked against a hand calculation
  spans = %w[S D B].map { |name| "G-#{name} #{volts_text(span(ranges['G'], ranges[name]))}" }.join(', ')
  puts "device_class: #{class_name} #{device.expanded_name} in #{cell_at.call(box).first} " \
       "at (#{format('%.3f, %.3f', box.center.x, box.center.y)}): spans #{spans} V"
  next unless largest > SPAN_LIMIT + LIMIT_TOLERANCE
  said = "#{class_name} #{device.expanded_name}: #{describe.call(device)}; largest span " \
         "#{volts_text(largest)} V from G to #{worst}, above #{SPAN_LIMIT} V"
  if THIN_OXIDE.include?(class_name)
    findings << ['lv_overstress', cell_at.call(box), box, said]
  elsif THICK_OXIDE.include?(class_name)
    kind = class_name =~ /pmos/ ? 'p' : 'n'
    length = device.parameter('L')
    next unless length < RATED_LENGTH[kind] - LENGTH_TOLERANCE
    findings << ['hv_short_channel', cell_at.call(box), box,
                 "#{said}; L #{volts_text(length)} um is below the rated #{format('%.2f', RATED_LENGTH[kind])} um"]
  else
    raise "#{DECK_NAME}: MOS class #{class_name} is neither thin nor thick oxide"
  end
end

# Judge each net on a device terminal that reached no voltage
circuit.each_net do |net|
  next if net_range.key?(net.cluster_id) || !terminal_nets.include?(net.cluster_id)
  box = RBA::DBox.new
  pieces = RBA::Region.new
  users = []
  net.each_terminal do |reference|
    device = reference.device
    name = device.device_class.terminal_definition(reference.terminal_id).name
    piece = terminal_box.call(device, name)
    box += piece
    pieces.insert(piece.to_itype(dbu))
    users << "#{name} of #{device.device_class.name} #{device.expanded_name}"
  end
  findings << ['unranged_net', cells_over.call(pieces), box,
               "net #{net.expanded_name} on #{users.sort.join(', ')} reaches no supply or port"]
end

write_report.call('FLANK device class', findings)
