# Stand-in deck for the harness cases

# category first   first stand-in category
# category second  second stand-in category
#
# Behaves as the case that names its GDS asks, whatever the GDS holds.

def write_report(path, categories, items)
  report_db = RBA::ReportDatabase.new('stand-in')
  ids = {}
  categories.each { |name| ids[name] = report_db.create_category(name).rdb_id }
  cell = report_db.create_cell($top)
  items.each do |category, values|
    item = report_db.create_item(cell.rdb_id, ids[category])
    values.each { |value| item.add_value(value) }
  end
  report_db.save(path)
end

declared = %w[first second]
marker = RBA::DBox.new(0.0, 0.0, 1.0, 1.0)
name = File.basename($input.to_s, '.gds')

# Act out the case
case name
when 'deck_error'
  raise 'stand_in: deliberate failure'
when 'deck_unfinished'
  write_report($report, declared, [])
  puts 'stand_in: stopping before the end'
  exit
when 'deck_no_report'
  nil
when 'report_garbled'
  File.write($report, "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n")
when 'report_missing_category'
  write_report($report, %w[first], [])
when 'report_undeclared_category'
  write_report($report, declared + %w[stray], [['stray', [marker]]])
when 'report_no_box'
  write_report($report, declared, [['first', ['a marker without a box']]])
when 'klayout_status'
  write_report($report, declared, [])
  puts 'flank: finished, 0 markers'
  $stdout.flush
  exit(3)
when 'stand_in_clean', 'missing_top_quiet_deck'
  write_report($report, declared, [])
else
  raise "stand_in: no case #{name}"
end
puts 'flank: finished, 0 markers'
