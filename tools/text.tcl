# A file's whole text for the project's tools; one that cannot be read is an error that names
# the tool
namespace eval text {
    proc read_all {path tool} {
        if {![file readable $path]} {
            return -code error "$tool: cannot read $path"
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        return $text
    }
}
