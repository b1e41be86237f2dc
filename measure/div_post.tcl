puts "post = 0"
