# Runner case that stops

# Unknown command
no_such_command
