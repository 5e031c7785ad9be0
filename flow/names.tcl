# Register names for the flow's reports

# Name a register by its signal
proc signal_of {pin} {
    set name [get_full_name $pin]
    regsub {/[^/]*$} $name {} name
    regsub {\$.*$} $name {} name
    regsub {\[[0-9]+\]$} $name {} name
    return $name
}
