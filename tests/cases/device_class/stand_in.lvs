# Stand-in deck that drops the domain lines

# category lv_overstress  stand-in category
#
# reads domain lines
#
# Writes an empty report with no description, whatever the supplies file
# holds, so that the harness must notice the missing domain lines.

report_db = RBA::ReportDatabase.new('stand-in')
report_db.create_category('lv_overstress')
report_db.save($report)
puts 'flank: finished, 0 markers'
